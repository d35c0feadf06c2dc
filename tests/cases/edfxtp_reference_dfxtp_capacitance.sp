* dog-watch clock to Q dw_dfxtp_1 clock to Q, written by the deck generator of commit 8d3315c, trimmed models, 3 points
.include "ROOT/build/models/tt_025C_1v80/dw_dfxtp_1.lib"
.temp 25
.include "ROOT/cells/dw_dfxtp_1.spice"

vsupply vpwr 0 1.8
vclk clk 0 pwl(0 0 1 0)
vdata d 0 pwl(0 0 1 0)

xdut clk d 0 0 vpwr vpwr q dw_dfxtp_1
cload q 0 1f

.control

* CONVENTIONS (times in ps, voltages in V)
let vdd = 1.8
let vclkth = 0.9
let vqrise = 0.9
let vqfall = 0.9
let vlr = 0.36
let vur = 1.44
let vlf = 0.36
let vuf = 1.44
let derate = 1
let band = 0.18
let tdat = 16.6666666667
let tstep = 1
let tmin = 2
let nnode = 15

* POINTS (clock ramp, high phase and largest step in ps, load in F)
let npoint = 3
compose ramps values 16.6666666667 204.123333333 2500 2500
compose loads values 5e-16 9.00162e-15 1.62058e-13 1.62058e-13
compose highs values 1015 1270.0486 5861.74 5861.74
compose steps values 2 2.250405 10 10

* CAPACITANCE
let ncap = 8
if ncap gt 0
  compose capclk values 0 0 2e-10 0 2.16666666667e-10 1.8 2.2e-09 1.8 2.21666666667e-09 0 8.2e-09 0 8.21666666667e-09 1.8 1.62e-08 1.8 1.62166666667e-08 0 1.82e-08 0 1.82166666667e-08 1.8 2.02e-08 1.8 2.02166666667e-08 0 2.22e-08 0 2.22166666667e-08 1.8
  compose capdat values 0 0 4.2e-09 0 4.21666666667e-09 1.8 6.2e-09 1.8 6.21666666667e-09 0 1.02e-08 0 1.02166666667e-08 1.8 1.22e-08 1.8 1.22166666667e-08 0 1.42e-08 0 1.42166666667e-08 1.8
  let capstop = 2.42e-08
  let capload = 5e-16
  alter @vclk[pwl] = capclk
  alter @vdata[pwl] = capdat
  alter @cload[capacitance] = capload
  let capsteps = tstep * 1e-12
  let capmaxs = tmin * 1e-12
  tran $&capsteps $&capstop 0 $&capmaxs
  meas tran capq0 integ i(vclk) from=2.199e-09 to=3.21666666667e-09
  let capf0 = capq0 * 1e15
  echo "DW cap j=0 charge=$&capf0"
  meas tran capq1 integ i(vdata) from=4.199e-09 to=5.21666666667e-09
  let capf1 = capq1 * 1e15
  echo "DW cap j=1 charge=$&capf1"
  meas tran capq2 integ i(vdata) from=6.199e-09 to=7.21666666667e-09
  let capf2 = capq2 * 1e15
  echo "DW cap j=2 charge=$&capf2"
  meas tran capq3 integ i(vclk) from=8.199e-09 to=9.21666666667e-09
  let capf3 = capq3 * 1e15
  echo "DW cap j=3 charge=$&capf3"
  meas tran capq4 integ i(vdata) from=1.0199e-08 to=1.12166666667e-08
  let capf4 = capq4 * 1e15
  echo "DW cap j=4 charge=$&capf4"
  meas tran capq5 integ i(vdata) from=1.2199e-08 to=1.32166666667e-08
  let capf5 = capq5 * 1e15
  echo "DW cap j=5 charge=$&capf5"
  meas tran capq6 integ i(vclk) from=2.0199e-08 to=2.12166666667e-08
  let capf6 = capq6 * 1e15
  echo "DW cap j=6 charge=$&capf6"
  meas tran capq7 integ i(vclk) from=2.2199e-08 to=2.32166666667e-08
  let capf7 = capq7 * 1e15
  echo "DW cap j=7 charge=$&capf7"
  destroy all
end

* STATE
let i = 0
let wclk = vector(22)
let wdat = vector(10)
let wins = vector(5)

while i lt npoint

  * schedule
  let r = ramps[i]
  let w = highs[i]
  let c1 = 50
  let f1 = c1 + r + w
  let d1 = f1 + r + tdat + 1000
  let c2 = d1 + 2 * tdat + 1000
  let f2 = c2 + r + w
  let d2 = f2 + r + tdat + 1000
  let c3 = d2 + 2 * tdat + 1000
  let tstop = c3 + r + w

  * clock, storing 0 at c1, capturing 1 at c2 and 0 at c3
  let wclk[0] = 0
  let wclk[1] = 0
  let wclk[2] = c1 * 1e-12
  let wclk[3] = 0
  let wclk[4] = (c1 + r) * 1e-12
  let wclk[5] = vdd
  let wclk[6] = f1 * 1e-12
  let wclk[7] = vdd
  let wclk[8] = (f1 + r) * 1e-12
  let wclk[9] = 0
  let wclk[10] = c2 * 1e-12
  let wclk[11] = 0
  let wclk[12] = (c2 + r) * 1e-12
  let wclk[13] = vdd
  let wclk[14] = f2 * 1e-12
  let wclk[15] = vdd
  let wclk[16] = (f2 + r) * 1e-12
  let wclk[17] = 0
  let wclk[18] = c3 * 1e-12
  let wclk[19] = 0
  let wclk[20] = (c3 + r) * 1e-12
  let wclk[21] = vdd
  alter @vclk[pwl] = wclk

  * data
  let wdat[0] = 0
  let wdat[1] = 0
  let wdat[2] = d1 * 1e-12
  let wdat[3] = 0
  let wdat[4] = (d1 + tdat) * 1e-12
  let wdat[5] = vdd
  let wdat[6] = d2 * 1e-12
  let wdat[7] = vdd
  let wdat[8] = (d2 + tdat) * 1e-12
  let wdat[9] = 0
  alter @vdata[pwl] = wdat

  let cl = loads[i]
  alter @cload[capacitance] = cl

  * clock edge starts for the internal nodes
  let wins[0] = c1 * 1e-12
  let wins[1] = f1 * 1e-12
  let wins[2] = c2 * 1e-12
  let wins[3] = f2 * 1e-12
  let wins[4] = c3 * 1e-12

  let tss = tstop * 1e-12
  let tsteps = tstep * 1e-12
  let tmaxs = steps[i] * 1e-12
  let ta = c2 * 1e-12
  let tb = c3 * 1e-12
  let tz = (tstop - 1) * 1e-12
  tran $&tsteps $&tss 0 $&tmaxs

  * Q RISE AND FALL
  meas tran qa find v(q) at=$&ta
  meas tran qb find v(q) at=$&tb
  meas tran qz find v(q) at=$&tz
  let good = 1
  if qa gt band or qb lt vdd - band
    echo "DW miss i=$&i rise=1 start=$&qa end=$&qb"
    let good = 0
  end
  if qb lt vdd - band or qz gt band
    echo "DW miss i=$&i rise=0 start=$&qb end=$&qz"
    let good = 0
  end
  if good eq 1
    meas tran ck2 when v(clk)=$&vclkth rise=1 td=$&ta
    meas tran q2 when v(q)=$&vqrise rise=1 td=$&ta
    meas tran l2 when v(q)=$&vlr rise=1 td=$&ta
    meas tran u2 when v(q)=$&vur rise=1 td=$&ta
    meas tran ck3 when v(clk)=$&vclkth rise=1 td=$&tb
    meas tran q3 when v(q)=$&vqfall fall=1 td=$&tb
    meas tran l3 when v(q)=$&vlf fall=1 td=$&tb
    meas tran u3 when v(q)=$&vuf fall=1 td=$&tb
    let drise = (q2 - ck2) * 1e12
    let srise = (u2 - l2) * 1e12 / derate
    let dfall = (q3 - ck3) * 1e12
    let sfall = (l3 - u3) * 1e12 / derate
    echo "DW point i=$&i cell_rise=$&drise rise_transition=$&srise cell_fall=$&dfall fall_transition=$&sfall"
  end

  * INTERNAL NODES
  * Each edge is timed from a clock edge at which the node sat past a threshold, up to
  * the end of the run, so a slow edge that runs over the next clock edge is still seen.
  let n = 0
  let tw = wins[0]
  if nnode gt 0
    foreach node clk_bar clk_buf d_bar master_up master master_down master_bar master_hold_up master_hold_down slave_up slave slave_down slave_bar slave_hold_up slave_hold_down
      let slowest = 0
      let seen = 0
      meas tran highest max v(xdut.$node) from=$&tw to=$&tz
      meas tran lowest min v(xdut.$node) from=$&tw to=$&tz
      let k = 0
      while k lt 5
        let ws = wins[k]
        meas tran nst find v(xdut.$node) at=$&ws
        if nst lt vlr
          meas tran nup max v(xdut.$node) from=$&ws to=$&tz
          if nup gt vur
            meas tran nt1 when v(xdut.$node)=$&vlr rise=1 td=$&ws
            meas tran nt2 when v(xdut.$node)=$&vur rise=1 td=$&ws
            let edge = (nt2 - nt1) * 1e12 / derate
            let seen = seen + 1
            if edge gt slowest
              let slowest = edge
            end
          end
        end
        if nst gt vuf
          meas tran ndown min v(xdut.$node) from=$&ws to=$&tz
          if ndown lt vlf
            meas tran nt1 when v(xdut.$node)=$&vuf fall=1 td=$&ws
            meas tran nt2 when v(xdut.$node)=$&vlf fall=1 td=$&ws
            let edge = (nt2 - nt1) * 1e12 / derate
            let seen = seen + 1
            if edge gt slowest
              let slowest = edge
            end
          end
        end
        let k = k + 1
      end
      echo "DW node i=$&i n=$&n slew=$&slowest count=$&seen low=$&lowest high=$&highest"
      let n = n + 1
    end
  end

  destroy all
  let i = i + 1
end

echo "DW end points=$&i"
.endc
.end

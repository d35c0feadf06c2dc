* dog-watch clock to Q @TITLE@
@MODEL_LINES@
.include "@NETLIST@"

vsupply vpwr 0 @VDD@
vclk clk 0 pwl(0 0 1 0)
vdata d 0 pwl(0 0 1 0)
@SIDE_SOURCES@
@INSTANCE@
cload q 0 1f

.control

* CONVENTIONS (times in ps, voltages in V)
let vdd = @VDD@
let vclkth = @V_CLOCK@
let vqrise = @V_OUT_RISE@
let vqfall = @V_OUT_FALL@
let vlr = @V_LOWER_RISE@
let vur = @V_UPPER_RISE@
let vlf = @V_LOWER_FALL@
let vuf = @V_UPPER_FALL@
let derate = @DERATE@
let band = @BAND@
let tdat = @T_DATA@
let tstep = @T_STEP@
let tmin = @T_MIN@
let nnode = @NODE_COUNT@

* POINTS (clock ramp, high phase and largest step in ps, load in F)
@POINTS@

* CAPACITANCE
let ncap = @CAP_COUNT@
if ncap gt 0
@CAP_WAVES@
  alter @vclk[pwl] = capclk
  alter @vdata[pwl] = capdat
  alter @cload[capacitance] = capload
  let capsteps = tstep * 1e-12
  let capmaxs = tmin * 1e-12
  tran $&capsteps $&capstop 0 $&capmaxs
@CAP_MEASURES@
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
    foreach node @NODES@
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

* dog-watch contour dw_edfxtp_1 DE rise_fall
* no device models
.include "cells/dw_edfxtp_1.spice"
.options reltol=1e-4 trtol=1

vsupply vpwr 0 1.8
vclk clk 0 pwl(0 0 1 0)
vdata d 0 pwl(0 1.8 1 1.8)
vside_d side_d 0 pwl(0 1.8 1 1.8)
xdut clk side_d d 0 0 vpwr vpwr q dw_edfxtp_1
cload q 0 1.31045e-15

.control

* CONVENTIONS (times in ps)
let vdd = 1.8
let clkbase = 0
let clkpeak = 1.8
let kclk = 0.5
let tstore = 16.6666666667
let dbase = 0
let dpeak = 1.8
let kone = 0.5
let ktwo = 0.5
let qdir = -1
let vqth = 0.9
let band = 0.1 * vdd
let vddband = vdd - band
let push = 0.1
let tol = 0.25
let storehold = 1000
let gap = 1000
let pad = 0
let settlebase = 200
let settlecq = 2
let pair = 0

* SIDE STATE
* The preload stores Q with the select pins taking D at the old value. Side pins and
* the data pin's base level are set after it, a relaxed time before the setup edge.
let dpre = 1.8
let pmove = 1
let smove = 1
let stay = 0
let qold = 1.8
let tside = tstore
let dside = 50 + tstore + storehold + tstore + storehold / 2
let wside = vector(6)
let wside[1] = 1.8
let wside[2] = dside * 1e-12
let wside[3] = 1.8
let wside[4] = (dside + tside) * 1e-12
let wside[5] = 0
alter @vside_d[pwl] = wside

* SEARCH PLAN
let nunit = 1
let utclk = vector(2)
let utdat = vector(2)
let ustep = vector(2)
let urel = vector(2)
let ucqref = vector(2)
let us0 = vector(2)
let uh0 = vector(2)
let ukfirst = vector(2)
let uksize = vector(2)
let upfirst = vector(2)
let upsize = vector(2)
let ucqref[0] = -1
let us0[0] = 0
let uh0[0] = 0
let ukfirst[0] = 0
let uksize[0] = 0
let upfirst[0] = 0
let upsize[0] = 1
let nsearch = 0
let ang = vector(2)
let seedval = vector(2)
let seedfrom = vector(2)
let rolev = vector(2)
let cr = vector(2)
let cr = 0 * cr
let stepval = vector(2)
let stepval = 0 * stepval
let npoint = 1
let ps = vector(2)
let ph = vector(2)
let ppad = vector(2)
let ppad = 0 * ppad
let ps[0] = 198
let ph[0] = -48
let spare = 4
let utclk[0] = 16.6666666667
let utdat[0] = 16.6666666667
let ustep[0] = 1.25
let urel[0] = 1016.66666667

* STATE
let u = -1
let unext = 1
let ufin = 0
let kend = 0
let pend = 0
let tclk = 0
let tdat = 0
let tstep = 0
let rel = 0
let cqref = -1
let phase = 0
let cqprev = -1
let refs = 0
let exc = 0
let lsim = 0
let doublings = 0
let k = 0
let point = 0
let pphase = 0
let mode = 0
let done = 0
let probes = 0
let total = 0
let count = 0
let limit = 0
let edir = 0
let step = 0
let lastside = 0
let xl = 0
let xh = 0
let ml = 0
let mh = 0
let mlk = 0
let mhk = 0
let lprobed = 0
let hprobed = 0
let xp = 0
let mp = 0
let mpk = 0
let xq = 0
let mq = 0
let mqk = 0
let hfree = 0
let mt = 0
let scale = 1
let guess = 0
let secants = 0
let wref = 0

* SEARCH STEPS
* Near the root the transformed margin falls by 1 to 1.5 ps per ps along a search, so a
* step from a single probe uses 1.3. Steps taken without a margin grow threefold.
let slope = 1.3
let nudge = 0.3 * tol
let growth = 3

let bs = 0
let bh = 0
let ds = 0
let dh = 0
let x = 0
let s = 0
let h = 0
let cls = 0
let margin = 0
let cq = 0
let wclk = vector(14)
let wdat = vector(10)
let wmid = vector(8)
let wdatp = vector(14)
let wmidp = vector(12)

save v(q) v(d)
while done eq 0

  * UNIT START
  * Each slew pair of the deck has its own ramps, step, relaxed time and reference.
  if unext eq 1
    let u = u + 1
    let unext = 0
    let tclk = utclk[u]
    let tdat = utdat[u]
    let tstep = ustep[u]
    let rel = urel[u]
    let cqref = ucqref[u]
    let s0 = us0[u]
    let h0 = uh0[u]
    let k = ukfirst[u]
    let kend = k + uksize[u]
    let point = upfirst[u]
    let pend = point + upsize[u]
    let cqprev = -1
    let refs = 0
    let doublings = 0
    let mode = 0
    let pad = 0
    let phase = 0
    if cqref ge 0
      let phase = 1
      if k ge kend
        let phase = 2
        if point ge pend
          let ufin = 1
        end
      end
    end
  end

  * NEXT POINT
  if phase eq 0
    let s = rel
    let h = rel
  end
  if phase eq 1 and ufin eq 0
    if mode eq 0
      let angle = ang[k]
      if angle eq 0
        let bs = 0
        let bh = rel
        let ds = 1
        let dh = 0
        let xl = -rel
        let xh = rel
        let mh = -push * cqref
        let mhk = 1
        let g = seedval[k]
      else
        if angle eq 90
          let bs = rel
          let bh = 0
          let ds = 0
          let dh = 1
          let xl = -rel
          let xh = rel
          let mh = -push * cqref
          let mhk = 1
          let g = seedval[k]
        else
          let arad = angle * pi / 180
          let bs = s0
          let bh = h0
          let ds = cos(arad)
          let dh = sin(arad)
          let xl = 0
          let xh = (rel - s0) / ds
          if (rel - h0) / dh lt xh
            let xh = (rel - h0) / dh
          end
          let mhk = 0
          let cseed = seedval[k]
          let source = seedfrom[k]
          if source gt 0
            let cseed = cr[source - 1]

            * seed from two traced rays
            * The product (s - s0)(h - h0) of the source ray is carried along the trend of
            * ln(product) against ln(cos sin) set by the ray that seeded the source. Rays
            * whose ln(cos sin) differ by 0.2 or less, as near 45 degrees, keep the plain
            * product because their trend is mostly noise.
            let second = seedfrom[source - 1]
            if second gt 0 and cseed gt 0
              if cr[second - 1] gt 0
                let sourceangle = ang[source - 1] * pi / 180
                let secondangle = ang[second - 1] * pi / 180
                let usource = ln(cos(sourceangle) * sin(sourceangle))
                let usecond = ln(cos(secondangle) * sin(secondangle))
                if abs(usource - usecond) gt 0.2
                  let cseed = exp(ln(cseed) + (ln(cseed) - ln(cr[second - 1])) * (ln(ds * dh) - usource) / (usource - usecond))
                end
              end
            end
          end
          let g = -1e9
          if cseed gt 0
            let g = sqrt(cseed / (ds * dh))
          end
        end
      end
      let mlk = 0
      let lprobed = 0
      let hprobed = 0
      if angle eq 0 or angle eq 90
        let hprobed = 1
      end
      let mpk = 0
      let mqk = 0
      let hfree = 0
      let lsim = 0
      let scale = push * cqref
      if stay eq 1
        let scale = band
      end
      if mhk eq 1
        let mh = scale * ln(0.05)
      end
      let lastside = 0
      let probes = 0
      let edir = 0
      let step = 0.02 * tdat
      if step lt 5
        let step = 5
      end
      if angle gt 0 and angle lt 90
        let step = 0.1 * g
        if source eq 0
          let step = 0.5 * g
        end
        if step lt 2
          let step = 2
        end
      end

      * a first step given with the seed, as the contour bench gives one from a
      * characterised radius
      if stepval[k] gt 0
        let step = stepval[k]
      end
      let glimit = ceil(log10((xh - xl) / tol) / log10(2)) + spare
      if g gt xl + tol and g lt xh - tol
        let mode = 1
        let x = g
      else
        let mode = 2
        let count = 0
        let limit = ceil(log10((xh - xl) / tol) / log10(2)) + spare
        let secants = 0
        let wref = xh - xl
      end
    end
    * the growth from a seed counts against the limit of the whole bracket
    if mode eq 1 and probes ge glimit
      let mode = 4
    end
    if mode eq 2
      if xh - xl le tol
        let mode = 3
      else
        if count ge limit
          let mode = 4
        else

          * secant on the transformed margin
          * The secant root is nudged towards the end that the last probe did not move, so
          * that the last two probes straddle the root. A bisection follows two secant
          * probes that did not halve the bracket.
          let guess = 0
          if secants lt 2 or xh - xl le wref / 2
            if mlk eq 1 and mhk eq 1
              let x = xl + ml * (xh - xl) / (ml - mh)
              if lastside gt 0
                let x = x - nudge
              else
                let x = x + nudge
              end
              let guess = 1
            else
              if mhk eq 1 and hfree eq 1
                let x = xh + mh / slope
                if mpk eq 1 and mp lt mh - 0.05 * tol
                  let x = xh - mh * (xh - xp) / (mh - mp)
                end
                let x = x - nudge
                let guess = 1
              else
                if mlk eq 1 and stay eq 0
                  let x = xl + ml / slope
                  if mqk eq 1 and mq gt ml + 0.05 * tol
                    let x = xl + ml * (xl - xq) / (mq - ml)
                  end
                  let x = x + nudge
                  let guess = 1
                end
              end
              if x le xl + 0.4 * tol or x ge xh - 0.4 * tol
                let guess = 0
              end
            end
          end

          * bisection
          if guess eq 0
            let x = (xl + xh) / 2
            let secants = 0
            let wref = xh - xl
          else
            if xh - xl le wref / 2
              let secants = 0
              let wref = xh - xl
            end
            let secants = secants + 1
          end

          * A bracket of at most two stops closes with one probe placed within a stop of
          * both ends.
          if xh - xl le 2 * tol
            if x lt xh - 0.99 * tol
              let x = xh - 0.99 * tol
            end
            if x gt xl + 0.99 * tol
              let x = xl + 0.99 * tol
            end
          end
          if x lt xl + 0.4 * tol
            let x = xl + 0.4 * tol
          end
          if x gt xh - 0.4 * tol
            let x = xh - 0.4 * tol
          end
          let count = count + 1
        end
      end
    end
    let s = bs + x * ds
    let h = bh + x * dh
  end

  * SEARCH RESULT
  if mode eq 3 and lprobed eq 0
    echo "DW fail k=$&k angle=$&angle reason=no-failing-point xl=$&xl xh=$&xh probes=$&probes u=$&u"
    let done = 2
    let mode = 5
  end
  if mode eq 3 and hprobed eq 0
    echo "DW fail k=$&k angle=$&angle reason=no-passing-point xl=$&xl xh=$&xh probes=$&probes u=$&u"
    let done = 2
    let mode = 5
  end
  if mode eq 3 and lsim eq 0
    echo "DW fail k=$&k angle=$&angle reason=no-simulated-failure xl=$&xl xh=$&xh probes=$&probes u=$&u"
    let done = 2
    let mode = 5
  end
  if mode eq 3
    let rs = bs + xh * ds
    let rh = bh + xh * dh
    let rolek = rolev[k]
    echo "DW result k=$&k angle=$&angle s=$&rs h=$&rh xl=$&xl xh=$&xh probes=$&probes role=$&rolek u=$&u"
    echo "DW result k=$&k angle=$&angle s=$&rs h=$&rh xl=$&xl xh=$&xh probes=$&probes role=$&rolek u=$&u" >> deck.searches
    if angle eq 0
      let s0 = rs
    end
    if angle eq 90
      let h0 = rh
    end
    if angle gt 0 and angle lt 90
      let cr[k] = xh * xh * ds * dh
    end
    let k = k + 1
    let mode = 0
    if k ge kend
      let phase = 2

      * TIGHTNESS PAIR
      * The fit and the written pair come from the Tcl package, which reads the search
      * lines from the side file because the log is not flushed yet.
      if pair eq 1
        shell true
        load deck.pair.raw
        let pairv = pairok[0]
        set pairokv = "$&pairv"
        let pairv = pairs[0]
        set pairs0 = "$&pairv"
        let pairv = pairh[0]
        set pairh0 = "$&pairv"
        let pairv = pairs[1]
        set pairs1 = "$&pairv"
        let pairv = pairh[1]
        set pairh1 = "$&pairv"
        destroy all
        let npoint = 0
        let pend = point
        if $pairokv eq 1
          let npoint = 2
          let pend = point + 2
          let ps[point] = $pairs0
          let ph[point] = $pairh0
          let pnext = point + 1
          let ps[pnext] = $pairs1
          let ph[pnext] = $pairh1
        end
        echo "DW pair ok=$pairokv points=$&npoint u=$&u"
      end
      if point ge pend
        let ufin = 1
      end
    end
  end
  if mode eq 4
    echo "DW fail k=$&k angle=$&angle reason=limit xl=$&xl xh=$&xh probes=$&probes u=$&u"
    let done = 2
  end

  * PROBE
  let doprobe = 0
  if done eq 0 and ufin eq 0
    if phase eq 0 or phase eq 2
      let doprobe = 1
    end
    if phase eq 1
      if mode eq 1 or mode eq 2
        let doprobe = 1
      end
    end
  end
  if doprobe eq 1
    let pphase = phase
    if phase eq 2
      let s = ps[point]
      let h = ph[point]
      let pad = ppad[point]
    end

    * layout
    * The capture edge sits as early as the store edge and this probe's setup allow, and
    * the run ends once the latest data edge and the push-out limit have settled, so a
    * search near the knee never pays for the relaxed time.
    let ti0 = 50
    let ti1 = ti0 + tstore
    let tf0 = ti1 + storehold
    let tf1 = tf0 + tstore
    let tc = tf1 + gap + kclk * tclk
    * Data moves half the store hold after the storing pulse has ended. Starting it as
    * the pulse falls puts two PWL corners at one time, computed two ways, and ngspice
    * stops with "timestep too small" between them.
    let dfree = tf1 + storehold / 2
    let lead = s
    if lead lt 0
      let lead = 0
    end
    let dlead = dfree
    if smove eq 1
      let dlead = dfree + tside + rel
    end
    if dlead + pad + lead + kone * tdat gt tc
      let tc = dlead + pad + lead + kone * tdat
    end
    let tlast = tc + h + ktwo * tdat
    let settle = 2000
    if cqref gt 0
      let settle = settlebase + settlecq * cqref
      if tc + (1 + push) * cqref gt tlast
        let tlast = tc + (1 + push) * cqref
      end
    end
    if tc + (1 - kclk) * tclk gt tlast
      let tlast = tc + (1 - kclk) * tclk
    end
    let tstop = tlast + settle + pad
    let tfin = tstop - 10

    * clock
    let tc0 = tc - kclk * tclk
    let wclk[0] = 0
    let wclk[1] = clkbase
    let wclk[2] = ti0 * 1e-12
    let wclk[3] = clkbase
    let wclk[4] = ti1 * 1e-12
    let wclk[5] = clkpeak
    let wclk[6] = tf0 * 1e-12
    let wclk[7] = clkpeak
    let wclk[8] = tf1 * 1e-12
    let wclk[9] = clkbase
    let wclk[10] = tc0 * 1e-12
    let wclk[11] = clkbase
    let wclk[12] = (tc0 + tclk) * 1e-12
    let wclk[13] = clkpeak
    alter @vclk[pwl] = wclk

    * data pulse, the pointwise extreme of its two ramps
    let a1 = tc - s - kone * tdat
    let a2 = a1 + tdat
    let b1 = tc + h - (1 - ktwo) * tdat
    let b2 = b1 + tdat

    * A pair with s + h <= 0 is never simulated, and its ramps can cross in the wrong
    * order, so the source keeps its last waveform.
    let wide = 0
    if s + h gt 0
      let wide = 1
    end
    if wide eq 1
    if pmove eq 1
      if a2 lt b1
        let wdatp[0] = 0
        let wdatp[1] = dpre
        let wdatp[2] = dside * 1e-12
        let wdatp[3] = dpre
        let wdatp[4] = (dside + tside) * 1e-12
        let wdatp[5] = dbase
        let wdatp[6] = a1 * 1e-12
        let wdatp[7] = dbase
        let wdatp[8] = a2 * 1e-12
        let wdatp[9] = dpeak
        let wdatp[10] = b1 * 1e-12
        let wdatp[11] = dpeak
        let wdatp[12] = b2 * 1e-12
        let wdatp[13] = dbase
        alter @vdata[pwl] = wdatp
      else
        let tm = (tdat + a1 + b1) / 2
        let um = (tm - a1) / tdat
        let wmidp[0] = 0
        let wmidp[1] = dpre
        let wmidp[2] = dside * 1e-12
        let wmidp[3] = dpre
        let wmidp[4] = (dside + tside) * 1e-12
        let wmidp[5] = dbase
        let wmidp[6] = a1 * 1e-12
        let wmidp[7] = dbase
        let wmidp[8] = tm * 1e-12
        let wmidp[9] = dbase + um * (dpeak - dbase)
        let wmidp[10] = b2 * 1e-12
        let wmidp[11] = dbase
        alter @vdata[pwl] = wmidp
      end
    else
    if a2 lt b1
      let wdat[0] = 0
      let wdat[1] = dbase
      let wdat[2] = a1 * 1e-12
      let wdat[3] = dbase
      let wdat[4] = a2 * 1e-12
      let wdat[5] = dpeak
      let wdat[6] = b1 * 1e-12
      let wdat[7] = dpeak
      let wdat[8] = b2 * 1e-12
      let wdat[9] = dbase
      alter @vdata[pwl] = wdat
    else
      let tm = (tdat + a1 + b1) / 2
      let um = (tm - a1) / tdat
      let wmid[0] = 0
      let wmid[1] = dbase
      let wmid[2] = a1 * 1e-12
      let wmid[3] = dbase
      let wmid[4] = tm * 1e-12
      let wmid[5] = dbase + um * (dpeak - dbase)
      let wmid[6] = b2 * 1e-12
      let wmid[7] = dbase
      alter @vdata[pwl] = wmid
    end
    end
    end

    * times must increase in both sources
    let order = 1
    if ti0 le 0 or tf0 le ti1 or tc0 le tf1 or tc0 + tclk ge tfin
      let order = 0
    end
    if wide eq 1
      if a1 le 0
        let order = 0
      end
      if smove eq 1 and a1 le dside + tside
        let order = 0
      end
      if a2 lt b1
        if b2 ge tfin
          let order = 0
        end
      else
        if tm le a1 or b2 le tm or b2 ge tfin
          let order = 0
        end
      end
    end
    if order eq 0
      echo "DW fail k=$&k reason=pwl-order s=$&s h=$&h u=$&u"
      let done = 2
    end

    let tcs = tc * 1e-12
    let tfs = tfin * 1e-12
    let tss = tstop * 1e-12
    let tsteps = tstep * 1e-12
    let cls = 2
    let margin = 0
    let sim = 0
    if s + h gt 0 and order eq 1
      let sim = 1
    end
    set pulsetext = "pulse=0"
    let exc = 0

    if sim eq 1
      * The largest step is kept off round numbers. In quiet stretches ngspice steps by
      * exactly this amount, and a PWL corner that lands on that grid aborts the run with
      * "timestep too small".
      let tmaxs = tsteps * 0.987654321
      tran $&tsteps $&tss 0 $&tmaxs
      meas tran qmax max v(q) from=$&tcs to=$&tfs
      meas tran qmin min v(q) from=$&tcs to=$&tfs
      meas tran vfin find v(q) at=$&tfs
      meas tran vstart find v(q) at=$&tcs
      let tdfrom = dside * 1e-12
      if pmove eq 1
        let tdfrom = (dside + tside) * 1e-12
      end
      meas tran dmax max v(d) from=$&tdfrom to=$&tfs
      meas tran dmin min v(d) from=$&tdfrom to=$&tfs
      if dpeak gt dbase
        let reached = dmax - 0.001 gt dbase + kone * (dpeak - dbase) and dmax - 0.001 gt dbase + ktwo * (dpeak - dbase)
      else
        let reached = dmin + 0.001 lt dbase + kone * (dpeak - dbase) and dmin + 0.001 lt dbase + ktwo * (dpeak - dbase)
      end
      if reached
        let vone = dbase + kone * (dpeak - dbase)
        let vtwo = dbase + ktwo * (dpeak - dbase)
        meas tran tone when v(d)=$&vone cross=1 td=$&tdfrom
        meas tran ttwo when v(d)=$&vtwo cross=last
        let sx = (tcs - tone) * 1e12
        let hx = (ttwo - tcs) * 1e12
        let dsx = sx - s
        let dhx = hx - h
        set pulsetext = "pulse=1 sx=$&sx hx=$&hx dsx=$&dsx dhx=$&dhx"
      end
      let tds = dside * 1e-12
      meas tran vpre find v(q) at=$&tds
      let preok = 1
      if abs(vpre - qold) gt band
        let preok = 0
      end
      if stay eq 1
        meas tran smax max v(q) from=$&tds to=$&tfs
        meas tran smin min v(q) from=$&tds to=$&tfs
        let exc = smax - qold
        if qold - smin gt exc
          let exc = qold - smin
        end
      end
      let cls = 2
      if vfin gt band and vfin lt vdd - band
        let cls = 3
      else
        if qdir eq 0
          let cls = 2
          if abs(vfin - qold) le band
            let cls = 1
            if exc le band
              let cls = 0
            end
          end
        end
        if qdir gt 0
          if qmax ge vdd - band and vstart le band
            meas tran tset when v(q)=$&vddband rise=1 td=$&tcs
            let tlow = tset + 1e-12
            meas tran qlow min v(q) from=$&tlow to=$&tfs
            if qlow ge vdd - band
              meas tran tq when v(q)=$&vqth rise=1 td=$&tcs
              let cls = 0
            end
          end
        end
        if qdir lt 0
          if qmin le band and vstart ge vdd - band
            meas tran tset when v(q)=$&band fall=1 td=$&tcs
            let tlow = tset + 1e-12
            meas tran qhigh max v(q) from=$&tlow to=$&tfs
            if qhigh le band
              meas tran tq when v(q)=$&vqth fall=1 td=$&tcs
              let cls = 0
            end
          end
        end
      end
      set clsv = "$&cls"
      set excv = "$&exc"
      set prev = "$&preok"
      set cqv = "0"
      if cls eq 0 and stay eq 0
        let cqn = (tq - tcs) * 1e12
        set cqv = "$&cqn"
      end
      destroy all
      let cls = $clsv
      let cq = $cqv
      let exc = $excv
      if $prev eq 0
        echo "DW fail k=$&k reason=preload s=$&s h=$&h u=$&u"
        let done = 2
      end
    end

    if stay eq 1 and sim eq 1
      let margin = exc - band
    end
    if cls eq 0 and pphase gt 0 and stay eq 0
      let margin = cq - (1 + push) * cqref
      if margin gt 0
        let cls = 1
      end
    end
    let total = total + 1
    if pphase eq 2
      echo "DW direct i=$&point s=$&s h=$&h sim=$&sim class=$&cls cq=$&cq margin=$&margin stay=$&stay exc=$&exc $pulsetext u=$&u"
    else
      echo "DW probe k=$&k phase=$&pphase s=$&s h=$&h sim=$&sim class=$&cls cq=$&cq margin=$&margin stay=$&stay exc=$&exc $pulsetext u=$&u"
    end

    * REFERENCE UPDATE
    if pphase eq 0 and stay eq 1 and done eq 0

      * A must-stay contour has no clock-to-Q. Its relaxed time doubles until Q's
      * largest excursion moves by less than 1% of VDD.
      if cls ne 0
        echo "DW fail k=-1 reason=relaxed-keep rel=$&rel u=$&u"
        let done = 2
      else
        if refs eq 0
          let cqprev = exc
          let rel = 2 * rel
          let doublings = 1
          let refs = 1
        else
          if abs(exc - cqprev) lt 0.01 * vdd
            let rel = rel / 2
            let cqref = 0
            echo "DW ref cq=0 exc=$&cqprev relaxed=$&rel doublings=$&doublings u=$&u"
            let phase = 1
            if k ge kend
              let phase = 2
              if point ge pend
                let ufin = 1
              end
            end
          else
            if doublings ge 3
              echo "DW fail k=-1 reason=relaxed-limit rel=$&rel u=$&u"
              let done = 2
            else
              let cqprev = exc
              let rel = 2 * rel
              let doublings = doublings + 1
            end
          end
        end
      end
    end
    if pphase eq 0 and stay eq 0
      if cls ne 0
        echo "DW fail k=-1 reason=relaxed-capture rel=$&rel u=$&u"
        let done = 2
      else
        if cqprev lt 0
          let cqprev = cq
          let rel = 2 * rel
          let doublings = 1
        else
          if abs(cq - cqprev) lt 0.001 * cq
            let rel = rel / 2
            let cqref = cqprev
            echo "DW ref cq=$&cqref relaxed=$&rel doublings=$&doublings u=$&u"
            let phase = 1
            if k ge kend
              let phase = 2
              if point ge pend
                let ufin = 1
              end
            end
          else
            if doublings ge 3
              echo "DW fail k=-1 reason=relaxed-limit rel=$&rel u=$&u"
              let done = 2
            else
              let cqprev = cq
              let rel = 2 * rel
              let doublings = doublings + 1
            end
          end
        end
      end
    end
    if pphase eq 2
      let point = point + 1
      if point ge pend
        let ufin = 1
      end
    end
    if pphase eq 1

      * BRACKET UPDATE
      * Margins are kept as scale * ln(1 + margin / scale), which is close to linear in
      * the probe position on both sides of the root. A passing margin near -scale has
      * saturated and tells nothing of the distance.
      let probes = probes + 1
      if cls eq 0
        let hprobed = 1
      else
        let lprobed = 1
        if sim eq 1
          let lsim = 1
        end
      end
      let mt = 1 + margin / scale
      if mt lt 0.05
        let mt = 0.05
      end
      let mt = scale * ln(mt)
      if cls eq 0
        if mhk eq 1 and hfree eq 1
          let xp = xh
          let mp = mh
          let mpk = 1
        end
        let xh = x
        let mh = mt
        let mhk = 1
        let hfree = 0

        * A must-stay margin is Q's excursion in volts and has no slope along the ray, so
        * only a clock-to-Q margin sets a step from one end.
        if 1 + margin / scale gt 0.1 and stay eq 0
          let hfree = 1
        end
        if hfree eq 0
          let mpk = 0
        end
      else
        if cls eq 1
          if mlk eq 1
            let xq = xl
            let mq = ml
            let mqk = 1
          end
          let ml = mt
          let mlk = 1
        else
          let mlk = 0
          let mqk = 0
        end
        let xl = x
      end

      * growth from the seed
      if mode eq 1
        if edir eq 0
          let edir = 1
          if cls eq 0
            let edir = -1
          end
        end
        let crossed = 1
        if edir lt 0 and cls eq 0
          let crossed = 0
          if hfree eq 1
            let x = xh + mh / slope
            if mpk eq 1 and mp lt mh - 0.05 * tol
              let x = xh - mh * (xh - xp) / (mh - mp)
            end
            let x = x - nudge
          else
            let x = x - step
            let step = growth * step
          end
          if x le xl + 0.4 * tol
            let crossed = 1
          end
        end
        if edir gt 0 and cls ne 0
          let crossed = 0
          if cls eq 1 and stay eq 0
            let x = xl + ml / slope
            if mqk eq 1 and mq gt ml + 0.05 * tol
              let x = xl + ml * (xl - xq) / (mq - ml)
            end
            let x = x + nudge
          else
            let x = x + step
            let step = growth * step
          end
          if x ge xh - 0.4 * tol
            let crossed = 1
          end
        end
        if crossed eq 1
          let mode = 2
          let count = 0
          let limit = ceil(log10((xh - xl) / tol) / log10(2)) + spare
          let secants = 0
          let wref = xh - xl
        end
      else

        * Illinois halving of the end kept twice
        if cls eq 0
          if lastside gt 0
            let ml = ml / 2
          end
          let lastside = 1
        else
          if cls eq 1 and lastside lt 0
            let mh = mh / 2
          end
          let lastside = -1
        end
      end
    end
  end

  * UNIT END
  if ufin eq 1 and done eq 0
    let ufin = 0
    if u + 1 lt nunit
      let unext = 1
    else
      let done = 1
    end
  end
end

echo "DW end status=$&done probes=$&total"
.endc
.end

* lisca powered zap probes and control
* Shared by benches/zap_powered.sp and its test cases, which give the
* nodes and sources below and the vectors vsupply, tzap and tstop
* (.csparam). Pads 1 and 8 are zapped in turn from a fresh operating point.

* control, zap_powered_pad1.dat for scripts/plot_powered.py
.control
set num_threads=1
save v(pad1) v(pad8) v(vdd0) v(vdd1) v(vdd2) v(vdd3) v(vdd4)
+ v(vdd5) v(vdd6) v(vdd7) v(vdd8) v(vdd9)
+ v(vss1) v(vss2) v(vss3) v(vss4) v(vss5) v(vss6) v(vss7) v(vss8) v(vss9)
+ v(xbank.rc0) v(xbank.rc9) v(xbank.rc1) v(xbank.xs1.gate) v(xbank.xp0.gate)
+ i(l.xhbm.lhbm) i(vsup)
set wr_singlescale
set wr_vecnames

* sentinels: a pad that is not measured keeps measured = 0 and prints
* failed; a pad that fails a pre-check keeps passed = 0
let measured = vector(2) * 0
let passed = vector(2) * 0
let vbuf = vector(2) * 0
let isup = vector(2) * 0
let settle = vector(2) * 0
let ipeak = vector(2) * 0
let vrail = vector(2) * 0
let fire = vector(2) * 0 - 1

let j = 0
foreach pad 1 8
  alterparam zap_pad = $pad
  reset

  * no operating point: the deck's sources start at 0 and its supply
  * ramps up within the transient; the step is at most 10 ns, since steps
  * of 20 to 100 ns into the lock-out's release (tt and ff, -20 C) left
  * Newton's method no way back and the run stopped
  tran 0.1n $&tstop 0 10n
  let tend = 0
  let tend = time[length(time) - 1]
  if tend > 0.999 * tstop
    let lost = 0
    let pre = (time lt tzap) * (time ge (tzap - 1u))

    * rails over the microsecond before the step: each position's VDD to
    * its VSS, both trigger ends
    let drift = 0
    let trace = 0
    let trace = v(vdd0)
    if length(trace) < 2
      let lost = lost + 1
    else
      let drift = vecmax(abs(trace - vsupply) * pre)
    end
    foreach p 1 2 3 4 5 6 7 8 9
      let trace = 0
      let trace = v(vdd$p) - v(vss$p)
      if length(trace) < 2
        let lost = lost + 1
      else
        let d = vecmax(abs(trace - vsupply) * pre)
        if d > drift
          let drift = d
        end
      end
    end
    let trace = 0
    let trace = v(xbank.rc0)
    if length(trace) < 2
      let lost = lost + 1
    else
      let d = vecmax(abs(trace - vsupply) * pre)
      if d > drift
        let drift = d
      end
    end
    let trace = 0
    let trace = v(xbank.rc9) - v(vss9)
    if length(trace) < 2
      let lost = lost + 1
    else
      let d = vecmax(abs(trace - vsupply) * pre)
      if d > drift
        let drift = d
      end
    end

    * tester current into the pad, peak
    let ip = 0
    let trace = 0
    let trace = i(l.xhbm.lhbm)
    if length(trace) < 2
      let lost = lost + 1
    else
      let ip = vecmax(trace)
    end

    * buffer voltage and rail at the zapped slice, peaks to the local VSS
    let vb = 0
    let trace = 0
    let trace = v(pad$pad) - v(vss$pad)
    if length(trace) < 2
      let lost = lost + 1
    else
      let vb = vecmax(trace)
    end
    let vr = 0
    let trace = 0
    let trace = v(vdd$pad) - v(vss$pad)
    if length(trace) < 2
      let lost = lost + 1
    else
      let vr = vecmax(trace)
    end

    * firing delay at the power pad nearer the zapped pad (position 0 for
    * pad 1, 9 for pad 8): from the rail rising 0.7 V above ESD_RC, about
    * the detector's threshold at tt, to ESD_RC falling below half the
    * rail, both after the step and both interpolated between samples;
    * a run in which either crossing is missing prints it failed
    let tfire = -1
    let up = 0
    let rc = 0
    let lo = 0
    if $pad = 1
      let up = v(vdd0)
      let rc = v(xbank.rc0)
      let lo = 0 * up
    else
      let up = v(vdd9)
      let rc = v(xbank.rc9)
      let lo = v(vss9)
    end
    if length(rc) < 2
      let lost = lost + 1
    else
      let n = length(time)
      let ta = time[0, n - 2]
      let tb = time[1, n - 1]
      let after = ta ge tzap
      * rail minus ESD_RC rising through 0.7 V
      let d = up - rc - 0.7
      let d0 = d[0, n - 2]
      let d1 = d[1, n - 1]
      let hit = after * (d0 lt 0) * (d1 ge 0)
      let tc = ta + (0 - d0) * (tb - ta) / (d1 - d0 + 1 - hit)
      let tthr = vecmin(tc * hit + 1 * (1 - hit))
      * half the rail minus ESD_RC rising through 0, after that
      let d = (up - lo) / 2 - (rc - lo)
      let d0 = d[0, n - 2]
      let d1 = d[1, n - 1]
      let hit = (ta ge tthr) * (d0 lt 0) * (d1 ge 0)
      let tc = ta + (0 - d0) * (tb - ta) / (d1 - d0 + 1 - hit)
      let thalf = vecmin(tc * hit + 1 * (1 - hit))
      if tthr < 1
        if thalf < 1
          let tfire = (thalf - tthr) * 1e9
        end
      end
    end

    * supply current over the last microsecond, trapezoid average
    let ia = 0
    let trace = 0
    let trace = i(vsup)
    if length(trace) < 2
      let lost = lost + 1
    else
      let n = length(time)
      let ta = time[0, n - 2]
      let tb = time[1, n - 1]
      let i0 = trace[0, n - 2]
      let i1 = trace[1, n - 1]
      let last = ta ge (tstop - 1u)
      let area = (tb - ta) * (i0 + i1) / 2
      let ia = -1 * mean(area * last) / mean((tb - ta) * last)
    end

    if lost = 0
      let measured[j] = 1
      let settle[j] = drift * 1e3
      let ipeak[j] = ip
      let vbuf[j] = vb
      let vrail[j] = vr
      let isup[j] = ia * 1e6
      let fire[j] = tfire
      if drift le 0.01
        if ip ge 0.55
          if ip le 0.67
            let passed[j] = 1
          end
        end
      end
    end
    if $pad = 1
      wrdata zap_powered_pad1.dat v(pad1) v(vdd1) v(vss1) v(xbank.rc1)
+ v(xbank.xs1.gate) v(xbank.xp0.gate) i(l.xhbm.lhbm) i(vsup)
    end
  end

  * figures of this pad, failed if it was not measured
  if measured[j] = 1
    let shown = settle[j]
    echo "powered_settle_mv_pad$pad = $&shown"
    let shown = ipeak[j]
    echo "powered_ipeak_a_pad$pad = $&shown"
    let shown = vrail[j]
    echo "vrail_powered_pad$pad = $&shown"
    let shown = vbuf[j]
    echo "vbuf_powered_pad$pad = $&shown"
    let shown = isup[j]
    echo "isup_after_ua_pad$pad = $&shown"
    if fire[j] < 0
      echo "firing_ns_pad$pad = failed"
    else
      let shown = fire[j]
      echo "firing_ns_pad$pad = $&shown"
    end
    let shown = passed[j]
    echo "powered_checks_pad$pad = $&shown"
  else
    echo "vbuf_powered_pad$pad = failed"
    echo "isup_after_ua_pad$pad = failed"
  end
  destroy all
  let j = j + 1
end

* figures, the worse of both pads, failed unless both were measured and
* passed their pre-checks
if measured[0] + measured[1] < 2
  echo "powered_settle_mv = failed"
else
  let shown = vecmax(settle)
  echo "powered_settle_mv = $&shown"
end
if passed[0] + passed[1] < 2
  echo "vbuf_powered = failed"
  echo "isup_after_ua = failed"
else
  let shown = vecmax(vbuf)
  echo "vbuf_powered = $&shown"
  let shown = vecmax(isup)
  echo "isup_after_ua = $&shown"
end
if vecmin(fire) < 0
  echo "firing_ns = failed"
else
  let shown = vecmax(fire)
  echo "firing_ns = $&shown"
end
.endc

* lisca sequence probes and control
* Shared by benches/sequence.sp and its test cases, which give the nodes
* and sources below, the parameter state (A's predriver: 0 high, 1 low)
* and the vectors supply_a and supply_b (A's and B's supplies), t1, t2, t3,
* tstop and tmax (.csparam). One
* transient for each state, from no operating point: A on and B at 0 V
* to t1, B ramping and both settling to t2, then A off and B on to t3.
*
* Figures of each state (hi for state 0, lo for state 1):
*   seq_ua_ab, seq_ua_ba  the current across the boundary, from A into B
*                 over the microsecond before t1 and from B into A over
*                 the microsecond before t3: the wire into the receiver's
*                 IN (VIN) plus the link (VLINK) plus the substrate
*                 (VSUBS), trapezoid mean (a step that straddles the
*                 window's edge counts for its share), magnitude, uA
*   seq_in_ua_*, seq_link_ua_*, seq_sub_ua_*  the three parts of each,
*                 signed, positive from A into B, uA (for the record)
*   seq_clamp_ma  the sum of the twenty clamps' drain currents (both
*                 banks' replicas), peak from t1 to t2, mA
*   seq_gate_mv   the largest clamp gate to its source over the same
*                 time, any of the twenty, mV (for the record)
*   seq_settle_mv the rails' worst distance from their settled value in
*                 the three checks, mV
* Settle checks, each over the microsecond before its time: at t1 A's rails at
* the supply and B's at 0; at t2 both at the supply; at t3 B's at the
* supply and A's at 0. The rails are each position's VDD to its VSS and
* ESD_RC to VSS at both power pads. A check passes within 10 mV. The
* current from A into B needs the first check, the clamp current the
* first two, the current from B into A the third. The link's current at
* 0.3 V (VL300) is the mean over the last microsecond of each run,
* link_ua_300mv the larger of the two.
* A run that stops short or loses a trace keeps its sentinels, and its
* figures print failed; seq_ua and seq_clamp_ma, the worst of both
* states, print failed unless every figure that they take is measured.

* control, sequence_hi.dat and sequence_lo.dat for the waveforms
.control
set num_threads=1
save v(vdda0) v(vdda1) v(vdda2) v(vdda3) v(vdda4) v(vdda5) v(vdda6) v(vdda7)
+ v(vdda8) v(vdda9) v(vssa1) v(vssa2) v(vssa3) v(vssa4) v(vssa5) v(vssa6)
+ v(vssa7) v(vssa8) v(vssa9)
+ v(vddb0) v(vddb1) v(vddb2) v(vddb3) v(vddb4) v(vddb5) v(vddb6) v(vddb7)
+ v(vddb8) v(vddb9) v(vssb0) v(vssb1) v(vssb2) v(vssb3) v(vssb4) v(vssb5)
+ v(vssb6) v(vssb7) v(vssb8) v(vssb9)
+ v(xbanka.rc0) v(xbanka.rc9) v(xbankb.rc0) v(xbankb.rc9)
+ v(rga0) v(rga1) v(rga2) v(rga3) v(rga4) v(rga5) v(rga6) v(rga7) v(rga8) v(rga9)
+ v(rgb0) v(rgb1) v(rgb2) v(rgb3) v(rgb4) v(rgb5) v(rgb6) v(rgb7) v(rgb8) v(rgb9)
+ v(rsa0) v(rsa1) v(rsa2) v(rsa3) v(rsa4) v(rsa5) v(rsa6) v(rsa7) v(rsa8) v(rsa9)
+ v(rsb0) v(rsb1) v(rsb2) v(rsb3) v(rsb4) v(rsb5) v(rsb6) v(rsb7) v(rsb8) v(rsb9)
+ i(vria0) i(vria1) i(vria2) i(vria3) i(vria4) i(vria5) i(vria6) i(vria7) i(vria8) i(vria9)
+ i(vrib0) i(vrib1) i(vrib2) i(vrib3) i(vrib4) i(vrib5) i(vrib6) i(vrib7) i(vrib8) i(vrib9)
+ v(xin) v(xrx.g) v(xout) i(vin) i(vlink) i(vsubs) i(vl300) i(vsupa) i(vsupb)
set wr_singlescale
set wr_vecnames

* sentinels, one a state: measured stays 0 for a run that stops short or
* loses a trace; ok stays 0 for a failed settle check
let measured = vector(2) * 0
let okab = vector(2) * 0
let okcl = vector(2) * 0
let okba = vector(2) * 0
let fab = vector(2) * 0
let fba = vector(2) * 0
let fcl = vector(2) * 0
let fgate = vector(2) * 0
let fsettle = vector(2) * 0
let flink = vector(2) * 0
let parts = vector(6) * 0
let partsl = vector(6) * 0

foreach state 0 1
  if $state = 0
    set tag = hi
    set datfile = sequence_hi.dat
  else
    set tag = lo
    set datfile = sequence_lo.dat
  end
  alterparam state = $state
  reset

  * no operating point: every source starts at 0 and the supplies ramp
  * within the transient; the maximum step is the deck's tmax
  tran 10n $&tstop 0 $&tmax
  let tend = 0
  let tend = time[length(time) - 1]
  if tend > 0.999 * tstop
    let lost = 0
    let n = length(time)
    let ta = time[0, n - 2]
    let tb = time[1, n - 1]
    let dt = tb - ta

    * settle checks: k 0 at t1 (A on, B off), 1 at t2 (both on), 2 at
    * t3 (A off, B on)
    let chk = vector(3) * 0
    foreach k 0 1 2
      if $k = 0
        let we = t1
        let tga = supply_a
        let tgb = 0
      end
      if $k = 1
        let we = t2
        let tga = supply_a
        let tgb = supply_b
      end
      if $k = 2
        let we = t3
        let tga = 0
        let tgb = supply_b
      end
      let win = (time ge (we - 1u - 1p)) * (time le (we + 1p))
      let d = 0
      let trace = 0
      let trace = v(vdda0)
      if length(trace) < 2
        let lost = lost + 1
      else
        let d = vecmax(abs(trace - tga) * win)
      end
      let trace = 0
      let trace = v(vddb0) - v(vssb0)
      if length(trace) < 2
        let lost = lost + 1
      else
        let e = vecmax(abs(trace - tgb) * win)
        if e > d
          let d = e
        end
      end
      foreach p 1 2 3 4 5 6 7 8 9
        let trace = 0
        let trace = v(vdda$p) - v(vssa$p)
        if length(trace) < 2
          let lost = lost + 1
        else
          let e = vecmax(abs(trace - tga) * win)
          if e > d
            let d = e
          end
        end
        let trace = 0
        let trace = v(vddb$p) - v(vssb$p)
        if length(trace) < 2
          let lost = lost + 1
        else
          let e = vecmax(abs(trace - tgb) * win)
          if e > d
            let d = e
          end
        end
      end
      let trace = 0
      let trace = v(xbanka.rc0)
      if length(trace) < 2
        let lost = lost + 1
      else
        let e = vecmax(abs(trace - tga) * win)
        if e > d
          let d = e
        end
      end
      let trace = 0
      let trace = v(xbanka.rc9) - v(vssa9)
      if length(trace) < 2
        let lost = lost + 1
      else
        let e = vecmax(abs(trace - tga) * win)
        if e > d
          let d = e
        end
      end
      let trace = 0
      let trace = v(xbankb.rc0) - v(vssb0)
      if length(trace) < 2
        let lost = lost + 1
      else
        let e = vecmax(abs(trace - tgb) * win)
        if e > d
          let d = e
        end
      end
      let trace = 0
      let trace = v(xbankb.rc9) - v(vssb9)
      if length(trace) < 2
        let lost = lost + 1
      else
        let e = vecmax(abs(trace - tgb) * win)
        if e > d
          let d = e
        end
      end
      let chk[$k] = d
    end

    * boundary currents, positive from A into B: trapezoid means over the
    * microsecond before t1 (j 0) and before t3 (j 1), each part in turn
    * each step weighs by the time that it shares with the window, so a
    * window holds a figure whatever the step
    let lo = t1 - 1u
    let hi = t1
    let a0 = ta * (ta ge lo) + lo * (ta lt lo)
    let b0 = tb * (tb le hi) + hi * (tb gt hi)
    let wab = (b0 - a0) * (b0 gt a0) / (dt + 1e-30)
    let lo = t3 - 1u
    let hi = t3
    let a0 = ta * (ta ge lo) + lo * (ta lt lo)
    let b0 = tb * (tb le hi) + hi * (tb gt hi)
    let wba = (b0 - a0) * (b0 gt a0) / (dt + 1e-30)
    if mean(dt * wab) * mean(dt * wba) le 0
      let lost = lost + 1
    else
      let m = 0
      foreach src vin vlink vsubs
        let trace = 0
        let trace = i($src)
        if length(trace) < 2
          let lost = lost + 1
        else
          let i0 = trace[0, n - 2]
          let i1 = trace[1, n - 1]
          let area = dt * (i0 + i1) / 2
          let partsl[m] = mean(area * wab) / mean(dt * wab)
          let partsl[m + 3] = mean(area * wba) / mean(dt * wba)
        end
        let m = m + 1
      end
    end

    * clamp current of both banks and the largest clamp gate to its
    * source, from t1 to t2
    let wcl = (time ge t1) * (time le (t2 + 1p))
    let isum = 0 * time
    let gmax = -1e3
    foreach bk a b
      foreach p 0 1 2 3 4 5 6 7 8 9
        let trace = 0
        let trace = i(vri$bk$p)
        if length(trace) < 2
          let lost = lost + 1
        else
          let isum = isum + trace
        end
        let trace = 0
        let trace = v(rg$bk$p) - v(rs$bk$p)
        if length(trace) < 2
          let lost = lost + 1
        else
          let e = vecmax(trace * wcl - 1e3 * (1 - wcl))
          if e > gmax
            let gmax = e
          end
        end
      end
    end
    let cl = vecmax(isum * wcl - 1e3 * (1 - wcl))

    * the link alone at 0.3 V, over the last microsecond
    let trace = 0
    let trace = i(vl300)
    let il300 = 0
    if length(trace) < 2
      let lost = lost + 1
    else
      let lo = tstop - 1u
      let a0 = ta * (ta ge lo) + lo * (ta lt lo)
      let wl = (tb - a0) * (tb gt a0) / (dt + 1e-30)
      let i0 = trace[0, n - 2]
      let i1 = trace[1, n - 1]
      let area = dt * (i0 + i1) / 2
      let il300 = -1 * mean(area * wl) / mean(dt * wl)
    end

    if lost = 0
      let measured[$state] = 1
      let parts = partsl * 1e6
      let fab[$state] = abs(parts[0] + parts[1] + parts[2])
      let fba[$state] = abs(parts[3] + parts[4] + parts[5])
      let fcl[$state] = cl * 1e3
      let fgate[$state] = gmax * 1e3
      let fsettle[$state] = vecmax(chk) * 1e3
      let flink[$state] = il300 * 1e6
      if chk[0] le 0.01
        let okab[$state] = 1
        if chk[1] le 0.01
          let okcl[$state] = 1
        end
      end
      if chk[2] le 0.01
        let okba[$state] = 1
      end
      wrdata $datfile v(vdda9) v(vssa9) v(vdda0) v(vddb9) v(vddb0)
+ v(vssb9) v(xbanka.rc0) v(xbanka.rc9) v(xbankb.rc0) v(xbankb.rc9)
+ v(rga0) v(rga1) v(rga8) v(rga9) v(rgb0) v(rgb1) v(rgb8) v(rgb9)
+ v(xin) v(xrx.g) v(xout) i(vin) i(vlink) i(vsubs) i(vsupa) i(vsupb) isum
    end
  end

  * figures of this state, failed unless measured and settled
  if measured[$state] = 1
    let shown = fsettle[$state]
    echo "seq_settle_mv_$tag = $&shown"
    let shown = parts[0]
    echo "seq_in_ua_ab_$tag = $&shown"
    let shown = parts[1]
    echo "seq_link_ua_ab_$tag = $&shown"
    let shown = parts[2]
    echo "seq_sub_ua_ab_$tag = $&shown"
    let shown = parts[3]
    echo "seq_in_ua_ba_$tag = $&shown"
    let shown = parts[4]
    echo "seq_link_ua_ba_$tag = $&shown"
    let shown = parts[5]
    echo "seq_sub_ua_ba_$tag = $&shown"
    let shown = fgate[$state]
    echo "seq_gate_mv_$tag = $&shown"
  else
    echo "seq_settle_mv_$tag = failed"
  end
  if measured[$state] * okab[$state] = 1
    let shown = fab[$state]
    echo "seq_ua_ab_$tag = $&shown"
  else
    echo "seq_ua_ab_$tag = failed"
  end
  if measured[$state] * okba[$state] = 1
    let shown = fba[$state]
    echo "seq_ua_ba_$tag = $&shown"
  else
    echo "seq_ua_ba_$tag = failed"
  end
  if measured[$state] * okcl[$state] = 1
    let shown = fcl[$state]
    echo "seq_clamp_ma_$tag = $&shown"
  else
    echo "seq_clamp_ma_$tag = failed"
  end
  destroy all
end

* figures, the worst of both states, failed unless all that they take
* was measured and settled
if mean(measured * okab * okba) < 1
  echo "seq_ua = failed"
else
  let shown = vecmax(fab)
  if vecmax(fba) > shown
    let shown = vecmax(fba)
  end
  echo "seq_ua = $&shown"
end
if mean(measured * okcl) < 1
  echo "seq_clamp_ma = failed"
else
  let shown = vecmax(fcl)
  echo "seq_clamp_ma = $&shown"
end
if mean(measured) < 1
  echo "seq_settle_mv = failed"
  echo "link_ua_300mv = failed"
else
  let shown = vecmax(fsettle)
  echo "seq_settle_mv = $&shown"
  let shown = vecmax(flink)
  echo "link_ua_300mv = $&shown"
end
.endc

* lisca crossing receiver probes and control
* Shared by benches/xing.sp and its test cases, which give the nodes
* pre_in (the predriver's input), xout (the receiver's output), vdda and
* vddb (the two supplies, to ground), and the parameter vsup that sets
* both supplies. Each supply is run in turn for 12 ns from its own
* operating point, with the predriver's input high: it falls once, so
* OUT falls through two inversions, then rises once, so OUT rises.
*
* Figures, in ns, each from the predriver's input crossing half of the
* supply to OUT crossing half of the supply the same way:
*   xing_rise_ns_3v0, xing_fall_ns_3v0   OUT rising and falling at 3.0 V
*   xing_rise_ns_3v6, xing_fall_ns_3v6   the same at 3.6 V
*   xing_delay_ns                        the worst of the four
* An edge is measured only within its window, from its input crossing to
* the next input crossing (the fall) or to the run's end (the rise); OUT
* must sit on the other rail (within 10% of the supply) before the
* window and over its last 0.5 ns. An edge that is missing, goes
* the wrong way or does not settle prints failed, as does every figure of
* a run whose supplies are not at vsup (within 10 mV) at its end, whose
* transient stops short or that lacks a trace; xing_delay_ns prints failed
* unless all four were measured.

.control
set num_threads=1
save v(pre_in) v(xout) v(vdda) v(vddb)

* sentinels: -1 until measured, in the order rise 3.0, fall 3.0, rise
* 3.6, fall 3.6
let delay = vector(4) * 0 - 1
let j = 0

foreach vs 3.0 3.6
  alterparam vsup = $vs
  reset
  * 2 ps steps at most 10 ps: the delays are a few hundred ps
  tran 2p 12n 0 10p
  let tend = 0
  let tend = time[length(time) - 1]
  let lost = 0
  let bad = 0
  if tend < 0.999 * 12n
    let bad = 1
  end
  let half = $vs / 2
  let rim = 0.1 * $vs

  * both supplies at vsup at the end
  foreach sup vdda vddb
    let trace = 0
    let trace = v($sup)
    if length(trace) < 2
      let lost = lost + 1
    else
      if abs(trace[length(trace) - 1] - $vs) > 0.01
        let bad = 1
      end
    end
  end

  let pin = 0
  let pin = v(pre_in)
  let out = 0
  let out = v(xout)
  if length(pin) < 2
    let lost = lost + 1
  end
  if length(out) < 2
    let lost = lost + 1
  end

  if lost + bad = 0
    let n = length(time)
    let ta = time[0, n - 2]
    let tb = time[1, n - 1]

    * input crossings, interpolated: first a fall, then the first rise
    * after it; 1 s when missing
    let d = pin - half
    let d0 = d[0, n - 2]
    let d1 = d[1, n - 1]
    let hit = (d0 ge 0) * (d1 lt 0)
    let tc = ta + (0 - d0) * (tb - ta) / (d1 - d0 + 1 - hit)
    let tinf = vecmin(tc * hit + 1 * (1 - hit))
    let hit = (ta ge tinf) * (d0 lt 0) * (d1 ge 0)
    let tc = ta + (0 - d0) * (tb - ta) / (d1 - d0 + 1 - hit)
    let tinr = vecmin(tc * hit + 1 * (1 - hit))

    * OUT on its rails: high until the input falls, low over the 0.5 ns
    * before the input rises (or the run ends), high over the run's
    * last 0.5 ns
    let tw = tinr
    if tinr > tend
      let tw = tend
    end
    let m = time le tinf
    let starthigh = vecmin(out * m + 1e3 * (1 - m)) gt ($vs - rim)
    let m = (time ge (tw - 0.5n)) * (time le tw)
    let midlow = vecmax(out * m - 1e3 * (1 - m)) lt rim
    let m = time ge (tend - 0.5n)
    let endhigh = vecmin(out * m + 1e3 * (1 - m)) gt ($vs - rim)

    * OUT crossing half the supply downwards between the two input
    * crossings, then upwards after the second
    let d = out - half
    let d0 = d[0, n - 2]
    let d1 = d[1, n - 1]
    let hit = (ta ge tinf) * (tb le tinr) * (d0 ge 0) * (d1 lt 0)
    let tc = ta + (0 - d0) * (tb - ta) / (d1 - d0 + 1 - hit)
    let tof = vecmin(tc * hit + 1 * (1 - hit))
    let hit = (ta ge tinr) * (d0 lt 0) * (d1 ge 0)
    let tc = ta + (0 - d0) * (tb - ta) / (d1 - d0 + 1 - hit)
    let tor = vecmin(tc * hit + 1 * (1 - hit))

    if tinf < 1
      if tof < 1
        if starthigh * midlow > 0
          let delay[j + 1] = (tof - tinf) * 1e9
        end
      end
    end
    if tinr < 1
      if tor < 1
        if midlow * endhigh > 0
          let delay[j] = (tor - tinr) * 1e9
        end
      end
    end
  end

  * this supply's figures
  if $vs = 3.0
    set tag = "3v0"
  else
    set tag = "3v6"
  end
  if delay[j] < 0
    echo "xing_rise_ns_$tag = failed"
  else
    let shown = delay[j]
    echo "xing_rise_ns_$tag = $&shown"
  end
  if delay[j + 1] < 0
    echo "xing_fall_ns_$tag = failed"
  else
    let shown = delay[j + 1]
    echo "xing_fall_ns_$tag = $&shown"
  end
  destroy all
  let j = j + 2
end

* the worst of the four, failed unless all four were measured
if vecmin(delay) < 0
  echo "xing_delay_ns = failed"
else
  let shown = vecmax(delay)
  echo "xing_delay_ns = $&shown"
end
.endc

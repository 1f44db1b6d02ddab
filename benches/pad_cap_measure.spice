* lisca pad capacitance and leakage: stimulus, charge probe and control
* Shared by benches/pad_cap.sp and its test cases. The deck gives the
* parameter vdd and the pad under test on node pad1; VSUP (node vsup)
* feeds the deck's supply. Figures: the pad's small-signal capacitance at
* 0 V and at vhi (3.3 V), in pF, and its leakage at vhi, in nA, as the
* current that flows into the pad from its source.
*
* Method: the supply ramps at 3.6 V per 20 us, as in the ramp bench, so
* no clamp turns on, and is then held. At each bias V0 the pad source
* moves to V0 - h, ramps up to V0 + h and back down to V0 - h, each ramp
* 2h in 2tr, with holds of th between them. The charge into the pad over
* each ramp and its hold is Qup = C 2h + L and Qdown = -C 2h + L, where L,
* the leakage's charge, is the same in both because both ramps cross the
* same voltages in the same time (the holds, at V0 + h and V0 - h, differ
* by the leakage's slope times 2h th); so C = (Qup - Qdown) / (4h). The pad is
* then moved to vhi over tmove and swept there. Its leakage at vhi is the
* charge over each of the two windows of tw that follow, over tw: the
* later one is the figure, the earlier one less the later one its drift.
*
* The charge is read from CQ, which BQ charges with the pad's current:
* the simulator integrates both with the same formula at the same time
* points, so the figure does not depend on the step. The sweeps' reads
* fall on the source's breakpoints, which are time points; the leakage
* windows' reads, where the charge grows linearly, are interpolated.

* parameters
* h: half the swing; tr: half a ramp; th: hold; tset: settling after the
* supply ramp; tmove: the pad's move from 0 V to vhi; tw: a leakage window
.param vhi=3.3
.param h=20m
.param tr=20n
.param th=20n
.param tset=5u
.param tmove=1u
.param tw=500n
.param tedge={vdd/3.6*20u}
* the sweep at 0 V, then the move, the sweep at vhi and two leakage windows
.param ta={tedge+tset}
.param tua={ta+tr+th}
.param tub={tua+2*tr+th}
.param tda={tub}
.param tdb={tda+2*tr+th}
.param tm={tdb+tr+th}
.param tb={tm+tmove+tset/5}
.param tuc={tb+tr+th}
.param tud={tuc+2*tr+th}
.param tdc={tud}
.param tdd={tdc+2*tr+th}
.param tl0={tdd+tr+th}
.param tl1={tl0+tw}
.param tstop={tl1+tw}
.csparam vhi={vhi}
.csparam h={h}
.csparam tua={tua}
.csparam tub={tub}
.csparam tda={tda}
.csparam tdb={tdb}
.csparam tuc={tuc}
.csparam tud={tud}
.csparam tdc={tdc}
.csparam tdd={tdd}
.csparam tl0={tl0}
.csparam tl1={tl1}
.csparam tstop={tstop}

* supply ramp, then held
VSUP vsup 0 pwl(0 0 {tedge} {vdd} {tstop} {vdd})

* pad source: the sweep at 0 V, the move to vhi, the sweep at vhi, held
VPAD pad1 0 pwl(0 0 {ta} 0 {ta+tr} {-h} {tua} {-h} {tua+2*tr} {h} {tub} {h}
+ {tda+2*tr} {-h} {tdb} {-h} {tdb+tr} 0 {tm} 0 {tm+tmove} {vhi}
+ {tb} {vhi} {tb+tr} {vhi-h} {tuc} {vhi-h} {tuc+2*tr} {vhi+h} {tud} {vhi+h}
+ {tdc+2*tr} {vhi-h} {tdd} {vhi-h} {tdd+tr} {vhi} {tstop} {vhi})

* charge probe: v(qn) is the charge into the pad in pC from time 0 on;
* BQ is off at the operating point, so qn starts at 0 whatever the pad
* draws there, and RQ gives the node a DC path and loses 1e-10 of its
* charge in 100 ns
BQ qn 0 I = time > 0 ? i(VPAD) : 0
CQ qn 0 1p
RQ qn 0 1e15

* control, pad_cap.dat for the waveforms
.control
set num_threads=1
save v(pad1) v(vsup) v(qn) i(vpad)
set wr_singlescale
set wr_vecnames

tran 1n $&tstop 0 200n
let tend = 0
let tend = time[length(time) - 1]
wrdata pad_cap.dat v(pad1) v(vsup) v(qn) i(vpad)

* sentinels: a figure not taken stays 0 in ok
let ok = vector(3) * 0
if tend > 0.999 * tstop
  * charge at each read, interpolated between the time points around it
  * (no meas, whose lines would read as figures); a read outside the run
  * keeps lost above 0
  let tq = vector(11)
  let tq[0] = tua
  let tq[1] = tub
  let tq[2] = tda
  let tq[3] = tdb
  let tq[4] = tuc
  let tq[5] = tud
  let tq[6] = tdc
  let tq[7] = tdd
  let tq[8] = tl0
  let tq[9] = tl1
  let tq[10] = tend
  let qv = vector(11) * 0
  let lost = 0
  let q = 0
  let q = v(qn)
  let n = length(time)
  if length(q) < n
    let lost = 1
  else
    let j = 0
    while j < 11
      let tj = tq[j]
      let k = floor(mean(time le tj) * n - 0.5)
      if k < 0
        let lost = lost + 1
      else
        if k > n - 2
          let k = n - 2
        end
        let tk0 = time[k]
        let tk1 = time[k + 1]
        let qk0 = q[k]
        let qk1 = q[k + 1]
        let qv[j] = qk0 + (qk1 - qk0) * (tj - tk0) / (tk1 - tk0)
      end
      let j = j + 1
    end
  end
  if lost = 0
    * charges in pC, so capacitances in pF
    let c0 = ((qv[1] - qv[0]) - (qv[3] - qv[2])) / (4 * h)
    let c1 = ((qv[5] - qv[4]) - (qv[7] - qv[6])) / (4 * h)
    * leakage in nA: pC over each window in seconds, times 1e-3
    let leak = 1e-3 * (qv[10] - qv[9]) / (tend - tl1)
    let leakprev = 1e-3 * (qv[9] - qv[8]) / (tl1 - tl0)
    let ok[0] = c0 gt 0
    let ok[1] = c1 gt 0
    * a pad that shows no capacitance at vhi gives no leakage either
    let ok[2] = c1 gt 0
  end
end

* figures, failed if the run stopped short, a read failed or a
* capacitance was not positive; the leakage also fails if the two windows
* differ by more than 0.01 nA plus 1% of it, the pad not yet settled
if ok[0] = 1
  echo "pad_cap_0v_pf = $&c0"
else
  echo "pad_cap_0v_pf = failed"
end
if ok[1] = 1
  echo "pad_cap_3v3_pf = $&c1"
else
  echo "pad_cap_3v3_pf = failed"
end
if ok[2] = 1
  let drift = leakprev - leak
  echo "pad_leak_drift_na = $&drift"
  if abs(drift) > 0.01 + 0.01 * abs(leak)
    echo "pad_leak_3v3_na = failed"
  else
    echo "pad_leak_3v3_na = $&leak"
  end
else
  echo "pad_leak_3v3_na = failed"
end
.endc

lisca leak case: an oscillating bank, the earlier window lower

* parameters
.param tfirst=30u
.param tstop=30u
.param tmax=50n
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam tmax={tmax}

* stand-in bank current, a relaxation oscillation as on a faulted bank
* 0.05 A with a 0.25 A pulse each microsecond: 0.387 us long up to 25 us,
* so the window from 20 to 25 us averages 0.1274 A, and 0.4 us long after,
* so the last window averages 0.13 A and the drift is -2 %.
* Corners at 20 and 25 us put a time point on each window's start.
VSUP vsup 0 3.3
ILOAD vsup 0 PWL(0u 0.05 0.2u 0.05 0.201u 0.25 0.587u 0.25
+ 0.588u 0.05 1.2u 0.05 1.201u 0.25 1.587u 0.25
+ 1.588u 0.05 2.2u 0.05 2.201u 0.25 2.587u 0.25
+ 2.588u 0.05 3.2u 0.05 3.201u 0.25 3.587u 0.25
+ 3.588u 0.05 4.2u 0.05 4.201u 0.25 4.587u 0.25
+ 4.588u 0.05 5.2u 0.05 5.201u 0.25 5.587u 0.25
+ 5.588u 0.05 6.2u 0.05 6.201u 0.25 6.587u 0.25
+ 6.588u 0.05 7.2u 0.05 7.201u 0.25 7.587u 0.25
+ 7.588u 0.05 8.2u 0.05 8.201u 0.25 8.587u 0.25
+ 8.588u 0.05 9.2u 0.05 9.201u 0.25 9.587u 0.25
+ 9.588u 0.05 10.2u 0.05 10.201u 0.25 10.587u 0.25
+ 10.588u 0.05 11.2u 0.05 11.201u 0.25 11.587u 0.25
+ 11.588u 0.05 12.2u 0.05 12.201u 0.25 12.587u 0.25
+ 12.588u 0.05 13.2u 0.05 13.201u 0.25 13.587u 0.25
+ 13.588u 0.05 14.2u 0.05 14.201u 0.25 14.587u 0.25
+ 14.588u 0.05 15.2u 0.05 15.201u 0.25 15.587u 0.25
+ 15.588u 0.05 16.2u 0.05 16.201u 0.25 16.587u 0.25
+ 16.588u 0.05 17.2u 0.05 17.201u 0.25 17.587u 0.25
+ 17.588u 0.05 18.2u 0.05 18.201u 0.25 18.587u 0.25
+ 18.588u 0.05 19.2u 0.05 19.201u 0.25 19.587u 0.25
+ 19.588u 0.05 20u 0.05 20.2u 0.05 20.201u 0.25 20.587u 0.25
+ 20.588u 0.05 21.2u 0.05 21.201u 0.25 21.587u 0.25
+ 21.588u 0.05 22.2u 0.05 22.201u 0.25 22.587u 0.25
+ 22.588u 0.05 23.2u 0.05 23.201u 0.25 23.587u 0.25
+ 23.588u 0.05 24.2u 0.05 24.201u 0.25 24.587u 0.25
+ 24.588u 0.05 25u 0.05 25.2u 0.05 25.201u 0.25 25.6u 0.25
+ 25.601u 0.05 26.2u 0.05 26.201u 0.25 26.6u 0.25
+ 26.601u 0.05 27.2u 0.05 27.201u 0.25 27.6u 0.25
+ 27.601u 0.05 28.2u 0.05 28.201u 0.25 28.6u 0.25
+ 28.601u 0.05 29.2u 0.05 29.201u 0.25 29.6u 0.25
+ 29.601u 0.05 30u 0.05)

* control
.control
set num_threads=1
save i(vsup)

* sentinel: a run that stops short keeps 0
let done = 0
let bank = 0
let drift = 0

* the transient pauses at tcheck, on whole microseconds from tfirst, so
* that the stop condition, which reads tcheck to six digits, and the test
* of tend below agree; a pause that finds the bank settled (the last two
* windows within 0.5 %), or the end of the run, takes the figures
let tcheck = ceil(tfirst * 1e6) * 1e-6
stop when time gt $&tcheck
tran 10n $&tstop 0 $&tmax
let going = 1
while going > 0
  let going = 0
  let tend = time[length(time) - 1]
  if (tend ge tcheck - 1e-12) or (tend > 0.999 * tstop)

    * trapezoid averages over the last two 5 us windows
    let n = length(time)
    let ta = time[0, n - 2]
    let tb = time[1, n - 1]
    let isup = -i(vsup)
    let ia = isup[0, n - 2]
    let ib = isup[1, n - 1]
    let area = (tb - ta) * (ia + ib) / 2
    let last = ta ge (tend - 5u)
    let prev = (ta ge (tend - 10u)) * (ta lt (tend - 5u))
    let inow = mean(area * last) / mean((tb - ta) * last)
    let iprev = mean(area * prev) / mean((tb - ta) * prev)
    if inow ne 0
      let bank = inow * 1e9
      let drift = 100 * (iprev - inow) / inow
      let tus = tend * 1e6
      echo "leak: at $&tus us the drift is $&drift %"
      if (abs(drift) le 0.5) or (tend > 0.999 * tstop)
        let done = 1
      end
    end

    * not settled: on to the next pause, or to the end of the run
    if (done = 0) and (tend < 0.999 * tstop) and (inow ne 0)
      let tcheck = tcheck + 1u
      delete all
      stop when time gt $&tcheck
      resume
      let going = 1
    end
  end
end

* figures, failed if the run stopped short; the drift is a figure of its own
if done = 0
  echo "bank_na = failed"
  echo "bank_drift_pct = failed"
else
  let tus = tend * 1e6
  echo "leak: the transient ended at $&tus us"
  echo "bank_na = $&bank"
  echo "bank_drift_pct = $&drift"
end
.endc

.end

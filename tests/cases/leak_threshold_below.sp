lisca leak case: a drift just below the settling threshold

* parameters
.param tfirst=20u
.param tstop=40u
.param tmax=50n
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam tmax={tmax}

* stand-in bank current
* 100 nA rising by 0.1 nA each microsecond: the pause at 20 us finds the
* window before the last 0.5 nA lower than the last one's 101.75 nA, a
* drift of -0.49 %, within 0.5 %, so the run ends there.
VSUP vsup 0 3.3
ILOAD vsup 0 PWL(0 100n 40u 104n)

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

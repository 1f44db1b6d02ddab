lisca leak case: the run stops at 27 us

* parameters
.param tstop=30u
.csparam tstop={tstop}

* stand-in bank current
* 2 uA falling to 100 nA by 10 us, then 100 nA to the end.
VSUP vsup 0 3.3
ILOAD vsup 0 PWL(0 2u 10u 100n 30u 100n)

* a node with no solution from 27 us
* The transient stops there, inside the last window.
BSTOP stop 0 V = time < 27u ? 0 : v(stop) + 1
RSTOP stop 0 1

* control
.control
set num_threads=1
save i(vsup)

* sentinel: a run that stops short keeps 0
let done = 0

tran 10n $&tstop 0 50n
let tend = time[length(time) - 1]
if tend > 0.999 * tstop
  let done = 1

  * trapezoid averages over the last two 5 us windows
  let n = length(time)
  let ta = time[0, n - 2]
  let tb = time[1, n - 1]
  let isup = -i(vsup)
  let ia = isup[0, n - 2]
  let ib = isup[1, n - 1]
  let area = (tb - ta) * (ia + ib) / 2
  let last = ta ge (tstop - 5u)
  let prev = (ta ge (tstop - 10u)) * (ta lt (tstop - 5u))
  let inow = mean(area * last) / mean((tb - ta) * last)
  let iprev = mean(area * prev) / mean((tb - ta) * prev)
  let bank = inow * 1e9
  let drift = 100 * (iprev - inow) / inow
end

* figure, failed if the run stopped short or had not settled
if done = 0
  echo "bank_na = failed"
else
  echo "bank_drift_pct = $&drift"
  if abs(drift) > 1
    echo "bank_na = failed"
  else
    echo "bank_na = $&bank"
  end
end
.endc

.end

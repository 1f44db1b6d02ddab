lisca leak case: steps inside the last 5 us

* parameters
.param tstop=30u
.csparam tstop={tstop}

* stand-in bank current
* 2 uA falling to 125 nA by 10 us. From 20 to 25 us, a 100 ns pulse
* of 50 nA on top makes the average 126 nA. From 25 to 30 us, 125 nA
* for 1 us, 100 nA for 2 us and 150 nA for 2 us make it 125 nA, so
* the earlier window is 0.8 % higher.
VSUP vsup 0 3.3
ILOAD vsup 0 PWL(0 2u 10u 125n 21.995u 125n 22.005u 175n 22.095u 175n 22.105u 125n 25.995u 125n 26.005u 100n 27.995u 100n 28.005u 150n 30u 150n)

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

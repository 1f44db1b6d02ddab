lisca leak: powered bank idle current

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
.options method=gear reltol=1e-4

* parameters
.param vdd=3.3
.param tedge={vdd/3.6*20u}
.param tstop={tedge+60u}
.csparam tstop={tstop}

* supply ramp on the VDD pad, then held
VSUP vsup 0 pwl(0 0 {tedge} {vdd} {tstop} {vdd})
RSUP vsup vdd9 1

* the bank, powered, with the VSS pad as ground
Xbank vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 lisca_bank
Xenv vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 bank_env

* pad loads, 1k to the VSS pad
RPAD1 pad1 0 1k
RPAD2 pad2 0 1k
RPAD3 pad3 0 1k
RPAD4 pad4 0 1k
RPAD5 pad5 0 1k
RPAD6 pad6 0 1k
RPAD7 pad7 0 1k
RPAD8 pad8 0 1k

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

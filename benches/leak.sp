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
* Gear with reltol 1e-4 as in every bank deck; abstol and chgtol stay at
* their defaults, since the figure is nanoamps.
.options method=gear reltol=1e-4

* parameters
* The supply ramps at 3.6 V per 20 us, as in the ramp row, so that no
* clamp of a healthy bank fires on the way up. From 10 us after the ramp
* the transient pauses on each whole microsecond and ends at the first pause whose
* last two 5 us windows agree within 0.5 % (a healthy bank at tt settles
* so 34 us after the ramp, at fast_hot 22 us), or 60 us after
* the ramp. tmax, the largest time step, keeps a step from running into
* a firing of the detector: a bank whose clamps conduct (the slice
* inversion fault) oscillates, firing about every 0.2 us at 3.3 V, and a
* 7.6 ns step into a firing stopped the run with 'timestep too small'.
.param vdd=3.3
.param tedge={vdd/3.6*20u}
.param tfirst={tedge+10u}
.param tstop={tedge+60u}
.param tmax=5n
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam tmax={tmax}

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

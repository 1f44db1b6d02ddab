lisca ramp: supply ramp at 3.6 V per 20 us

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
.param tstop={tedge+10u}
.csparam tstop={tstop}

* supply ramp on the VDD pad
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

* clamp current replicas
* Each replica copies its clamp's drain, gate and source voltages and
* senses its own drain current, so the probe survives extraction.
.include replicas.spice

* control
.control
set num_threads=1
save i(vri0) i(vri1) i(vri2) i(vri3) i(vri4) i(vri5) i(vri6) i(vri7) i(vri8) i(vri9)
save v(vdd9) v(vdd0) i(vsup)

* sentinel: a run that stops short keeps -1
let ipeak = -1
let speak = -1

tran 10n $&tstop 0 10n
let tend = time[length(time) - 1]
if tend > 0.999 * tstop
  let lost = 0

  * sum of the ten clamps; a trace that a let cannot read stays a scalar
  let isum = 0 * time
  foreach clamp 0 1 2 3 4 5 6 7 8 9
    let trace = 0
    let trace = i(vri$clamp)
    if length(trace) < 2
      let lost = lost + 1
    else
      let isum = isum + trace
    end
  end
  if lost = 0
    let ipeak = vecmax(isum) * 1e3

    * supply current into the VDD pad, for the model's record
    let isupply = -1 * i(vsup)
    let speak = vecmax(isupply) * 1e3

    * waveforms for scripts/plot_ramp.py
    set wr_singlescale
    set wr_vecnames
    wrdata ramp.dat v(vdd9) v(vdd0) isum
  end
end

* figure, failed if the sentinel survived
if ipeak < 0
  echo "clamp_ipeak_ma = failed"
else
  echo "clamp_ipeak_ma = $&ipeak"
end
if speak < 0
  echo "supply_ipeak_ma = failed"
else
  echo "supply_ipeak_ma = $&speak"
end
.endc

.end

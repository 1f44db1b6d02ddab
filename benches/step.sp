lisca step: 300 mV and 450 mV supply steps, 1 ns edge

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
* vntol 100 uV, as in the powered zap and the hold test (doc/design_notes.rst)
.options method=gear reltol=1e-4 vntol=1e-4

* parameters
* vstep is 0.3 V for gate_max; the control section runs 0.45 V after it
* for gate_margin_max. The supply ramps from 0 to vlow at the
* specification's 3.6 V per 20 us, so the run starts from no operating
* point at all, and settles for eight trigger time constants before the
* step.
.param vdd=3.3
.param vstep=0.3
.param vlow={vdd-vstep}
.param tramp={vlow/3.6*20u}
.param tstep={tramp+12u}
.param tfall={tstep+5u}
.param tstop={tfall+10u}
.csparam tstep={tstep}
.csparam tstop={tstop}

* supply ramp to vlow, then the step of vstep on the VDD pad
VSUP vsup 0 pwl(0 0 {tramp} {vlow} {tstep} {vlow} {tstep+1n} {vdd} {tfall} {vdd} {tfall+1n} {vlow})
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
save v(vdd0) v(vdd9) v(vss9) v(xbank.rc0) v(xbank.rc9)
+ v(xbank.xp0.gate) v(xbank.xp9.gate)
+ v(xbank.xs1.gate) v(xbank.xs2.gate) v(xbank.xs3.gate) v(xbank.xs4.gate)
+ v(xbank.xs5.gate) v(xbank.xs6.gate) v(xbank.xs7.gate) v(xbank.xs8.gate)
+ v(xbank.vsss1) v(xbank.vsss2) v(xbank.vsss3) v(xbank.vsss4)
+ v(xbank.vsss5) v(xbank.vsss6) v(xbank.vsss7) v(xbank.vsss8)

* sentinels: a step whose run stops short or loses a trace keeps done = 0
let done = vector(2) * 0
let drifts = vector(2) * 0
let gates = vector(2) * 0

* the 300 mV step, then the 450 mV step, each from its own operating point
let j = 0
foreach dv 0.3 0.45
  alterparam vstep = $dv
  reset
  tran 1n $&tstop 0 20n
  let tend = 0
  let tend = time[length(time) - 1]
  if tend > 0.999 * tstop

    * window from just before the step
    let tw = tstep - 100n
    let inwin = time ge tw
    let pre = inwin * (time le tstep)
    let off = (inwin - 1) * 10

    * settling check on both trigger ends
    let lost = 0
    let drift = 0
    let rail = 0
    let rail = v(vdd0) - v(xbank.rc0)
    if length(rail) < 2
      let lost = lost + 1
    else
      let drift = vecmax(abs(rail) * pre)
    end
    let rail = 0
    let rail = v(vdd9) - v(xbank.rc9)
    if length(rail) < 2
      let lost = lost + 1
    else
      let d9 = vecmax(abs(rail) * pre)
      if d9 > drift
        let drift = d9
      end
    end

    * highest gate to its local VSS; a trace that a let cannot read stays a scalar
    let gmax = -1
    let trace = 0
    let trace = v(xbank.xp0.gate)
    if length(trace) < 2
      let lost = lost + 1
    else
      let gmax = vecmax(trace * inwin + off)
    end
    let trace = 0
    let trace = v(xbank.xp9.gate) - v(vss9)
    if length(trace) < 2
      let lost = lost + 1
    else
      let g = vecmax(trace * inwin + off)
      if g > gmax
        let gmax = g
      end
    end
    foreach slice 1 2 3 4 5 6 7 8
      let trace = 0
      let trace = v(xbank.xs{$slice}.gate) - v(xbank.vsss{$slice})
      if length(trace) < 2
        let lost = lost + 1
      else
        let g = vecmax(trace * inwin + off)
        if g > gmax
          let gmax = g
        end
      end
    end
    if lost = 0
      let done[j] = 1
      let drifts[j] = drift * 1e3
      let gates[j] = gmax
    end
  end
  destroy all
  let j = j + 1
end

* figures, failed if the run stopped short, lost a trace or had not settled
if done[0] = 0
  echo "gate_max = failed"
else
  let shown = drifts[0]
  echo "trigger_settle_mv = $&shown"
  if shown > 10
    echo "gate_max = failed"
  else
    let shown = gates[0]
    echo "gate_max = $&shown"
  end
end
if done[1] = 0
  echo "gate_margin_max = failed"
else
  let shown = drifts[1]
  echo "margin_settle_mv = $&shown"
  if shown > 10
    echo "gate_margin_max = failed"
  else
    let shown = gates[1]
    echo "gate_margin_max = $&shown"
  end
end
.endc

.end

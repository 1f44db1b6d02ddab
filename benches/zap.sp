lisca zap: 1 kV HBM on each I/O pad in turn, unpowered bank

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
* Each zap below steps at most 10 ns: the peak comes at about 18 ns in
* steps that the error control keeps near 0.2 ns, and 2 ns steps over the
* 2 us window changed no figure by more than 3 mV in twice the time.
* Each zap runs 300 ns: the pad and the clamps peak with the tester's
* current at 15 to 20 ns, and by 300 ns that current is down to about 15%
* of its peak; the control section fails a zap that has not settled so.
* Over 2 us the pad 1 zap of the sign-off run of commit e8497e3 stayed
* under 2.3 V after 300 ns at every corner, against peaks of 4.17 to 4.66 V.
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13

* parameters
.param zap_pad=1

* the bank, unpowered, with the VSS pad as ground
Xbank vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 lisca_bank
Xenv vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 bank_env

* HBM tester on the pad that zap_pad selects
Xhbm hbm 0 hbm_tester
RSEL1 hbm pad1 {zap_pad==1 ? 1m : 1G}
RSEL2 hbm pad2 {zap_pad==2 ? 1m : 1G}
RSEL3 hbm pad3 {zap_pad==3 ? 1m : 1G}
RSEL4 hbm pad4 {zap_pad==4 ? 1m : 1G}
RSEL5 hbm pad5 {zap_pad==5 ? 1m : 1G}
RSEL6 hbm pad6 {zap_pad==6 ? 1m : 1G}
RSEL7 hbm pad7 {zap_pad==7 ? 1m : 1G}
RSEL8 hbm pad8 {zap_pad==8 ? 1m : 1G}

* clamp current replicas
* Each replica copies its clamp's drain, gate and source voltages and
* senses its own drain current, so the probe survives extraction.
.include replicas.spice

* control
.control
set num_threads=1
save v(pad1) v(pad2) v(pad3) v(pad4) v(pad5) v(pad6) v(pad7) v(pad8)
+ v(vss1) v(vss2) v(vss3) v(vss4) v(vss5) v(vss6) v(vss7) v(vss8)
+ i(vri0) i(vri1) i(vri2) i(vri3) i(vri4) i(vri5) i(vri6) i(vri7) i(vri8) i(vri9)
+ v(vdd1) v(xbank.xs1.gate) v(xbank.rc1) i(l.xhbm.lhbm)
set wr_singlescale
set wr_vecnames

* sentinels: a pad whose zap finds nothing keeps -1
let peak = vector(8) * 0 - 1
let density = vector(8) * 0 - 1

* clamp widths by position, um
let width = vector(10) * 0 + 320
let width[0] = 1200
let width[9] = 1200

let k = 1
while k <= 8
  alterparam zap_pad = $&k
  reset
  tran 0.2n 300n 0 10n uic
  let tend = time[length(time) - 1]
  if k = 1
    wrdata zap_pad1.dat v(pad1) v(vdd1) v(xbank.xs1.gate) v(xbank.rc1) i(l.xhbm.lhbm)
  end
  if tend > 299.9e-9
    let lost = 0

    * settled: the tester's current under a quarter of its peak at the
    * end, and the pad's peak in the window's first half
    let settled = 0
    let trace = 0
    let trace = abs(i(l.xhbm.lhbm))
    if length(trace) < 2
      let lost = lost + 1
    else
      if trace[length(trace) - 1] < 0.25 * vecmax(trace)
        let settled = 1
      end
    end

    * buffer voltage of the zapped pad
    let vb = 0
    let vb = v(pad$&k) - v(vss$&k)
    if length(vb) < 2
      let lost = lost + 1
    else
      let half = (time ge 150e-9)
      if vecmax(vb * half - 1e3 * (1 - half)) >= vecmax(vb)
        let settled = 0
      end
    end

    * densest clamp; a trace that a let cannot read stays a scalar
    let jp = -1
    foreach clamp 0 1 2 3 4 5 6 7 8 9
      let trace = 0
      let trace = i(vri$clamp)
      if length(trace) < 2
        let lost = lost + 1
      else
        let js = vecmax(trace) / width[$clamp]
        if js > jp
          let jp = js
        end
      end
    end

    if lost = 0
      if settled = 1
        let peak[k - 1] = vecmax(vb)
        let density[k - 1] = jp * 1e3
      end
    end
  end
  let shown = peak[k - 1]
  echo "vbuf_pad$&k = $&shown"
  let shown = density[k - 1]
  echo "jd_pad$&k = $&shown"
  destroy all
  let k = k + 1
end

* figures, failed if any pad kept its sentinel
let missing = 0
let k = 0
while k < 8
  if peak[k] < 0
    let missing = missing + 1
  end
  if density[k] < 0
    let missing = missing + 1
  end
  let k = k + 1
end
if missing > 0
  echo "zap_missing = $&missing"
  echo "vbuf_max = failed"
  echo "vbuf_spread_pct = failed"
  echo "clamp_jd_max = failed"
else
  let vmax = vecmax(peak)
  let spread = 100 * (vmax - vecmin(peak)) / vmax
  let jmax = vecmax(density)
  echo "vbuf_max = $&vmax"
  echo "vbuf_spread_pct = $&spread"
  echo "clamp_jd_max = $&jmax"
end
.endc

.end

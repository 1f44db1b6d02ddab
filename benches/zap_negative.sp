lisca zap_negative: -1 kV HBM on pads 1 and 8, unpowered bank

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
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

* HBM tester charged to -1 kV on the pad that zap_pad selects
* Pads 1 and 8 are the two ends of the bank; the figure depends on the
* pad's own output NMOS and the tester current, not on its position.
Xhbm hbm 0 hbm_tester vzap=-1k
RSEL1 hbm pad1 {zap_pad==1 ? 1m : 1G}
RSEL8 hbm pad8 {zap_pad==8 ? 1m : 1G}

* control
.control
set num_threads=1
save v(pad1) v(pad8) v(vss1) v(vss8) v(vdd1) i(l.xhbm.lhbm)
set wr_singlescale
set wr_vecnames

* sentinels: a pad whose zap finds nothing keeps -1
let peak = vector(2) * 0 - 1

let slot = 0
foreach pad 1 8
  alterparam zap_pad = $pad
  reset
  * steps of at most 10 ns, as in the positive zap
  tran 0.2n 2u 0 10n uic
  let tend = time[length(time) - 1]
  if $pad = 1
    wrdata zap_negative_pad1.dat v(pad1) v(vss1) v(vdd1) i(l.xhbm.lhbm)
  end
  if tend > 1.999e-6
    * local VSS above the pad; a trace that a let cannot read stays a scalar
    let vn = 0
    let vn = v(vss$pad) - v(pad$pad)
    if length(vn) > 1
      let peak[slot] = vecmax(vn)
    end
  end
  let shown = peak[slot]
  echo "vneg_pad$pad = $&shown"
  destroy all
  let slot = slot + 1
end

* figure, failed if either pad kept its sentinel
if vecmin(peak) < 0
  echo "vneg_max = failed"
else
  let vmax = vecmax(peak)
  echo "vneg_max = $&vmax"
end
.endc

.end

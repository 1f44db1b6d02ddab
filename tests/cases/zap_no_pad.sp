lisca zap case: pad 5 missing

* parameters
.param zap_pad=1

* stand-in HBM tester
* Only its inductor current is saved.
.subckt hbm_tester OUT RET
LHBM OUT RET 1u
.ends hbm_tester
Xhbm hbm 0 hbm_tester
RHBM hbm 0 1

* probed nodes
VDD1 vdd1 0 0
VGATE1 xbank.xs1.gate 0 0
VRC1 xbank.rc1 0 0

* pad peaks above the local VSS
* The zapped pad k peaks at 4 + 0.25 * k V, from 4.25 V on pad 1 to
* 6 V on pad 8; the other pads peak at 7.5 V. Pad 5 is left out.
.param vp1={zap_pad==1 ? 4.25 : 7.5}
.param vp2={zap_pad==2 ? 4.5 : 7.5}
.param vp3={zap_pad==3 ? 4.75 : 7.5}
.param vp4={zap_pad==4 ? 5 : 7.5}
.param vp6={zap_pad==6 ? 5.5 : 7.5}
.param vp7={zap_pad==7 ? 5.75 : 7.5}
.param vp8={zap_pad==8 ? 6 : 7.5}

* stand-in pads
* Every pad dips to -8 V first, and peaks while VSS k bounces by
* 0.5 + 0.1 * k V.
VSS1 vss1 0 PWL(0 0 300n 0 310n 0.6 400n 0.6 410n 0)
VPAD1 pad1 vss1 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp1} 400n {vp1} 410n 0)
VSS2 vss2 0 PWL(0 0 300n 0 310n 0.7 400n 0.7 410n 0)
VPAD2 pad2 vss2 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp2} 400n {vp2} 410n 0)
VSS3 vss3 0 PWL(0 0 300n 0 310n 0.8 400n 0.8 410n 0)
VPAD3 pad3 vss3 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp3} 400n {vp3} 410n 0)
VSS4 vss4 0 PWL(0 0 300n 0 310n 0.9 400n 0.9 410n 0)
VPAD4 pad4 vss4 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp4} 400n {vp4} 410n 0)
VSS5 vss5 0 PWL(0 0 300n 0 310n 1 400n 1 410n 0)
* pad 5 left out
VSS6 vss6 0 PWL(0 0 300n 0 310n 1.1 400n 1.1 410n 0)
VPAD6 pad6 vss6 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp6} 400n {vp6} 410n 0)
VSS7 vss7 0 PWL(0 0 300n 0 310n 1.2 400n 1.2 410n 0)
VPAD7 pad7 vss7 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp7} 400n {vp7} 410n 0)
VSS8 vss8 0 PWL(0 0 300n 0 310n 1.3 400n 1.3 410n 0)
VPAD8 pad8 vss8 PWL(0 0 100n 0 110n -8 150n -8 160n 0 300n 0 310n {vp8} 400n {vp8} 410n 0)

* replica current peaks, in A
* Power clamps 0 and 9 carry 0.2 and 0.3 mA/um, the other slices
* 0.05 mA/um. The zapped slice k, the worst clamp, carries
* 0.35 + 0.05 * k mA/um, from 0.4 on pad 1 to 0.75 on pad 8.
.param ip0=0.24
.param ip1={zap_pad==1 ? 0.128 : 0.016}
.param ip2={zap_pad==2 ? 0.144 : 0.016}
.param ip3={zap_pad==3 ? 0.16 : 0.016}
.param ip4={zap_pad==4 ? 0.176 : 0.016}
.param ip5={zap_pad==5 ? 0.192 : 0.016}
.param ip6={zap_pad==6 ? 0.208 : 0.016}
.param ip7={zap_pad==7 ? 0.224 : 0.016}
.param ip8={zap_pad==8 ? 0.24 : 0.016}
.param ip9=0.36

* stand-in replica currents
* Every slice clamp first dips to -0.5 A, power clamp 9 to -2.4 A.
IRI0 0 ri0 PWL(0 0 500n 0 510n {ip0} 600n {ip0} 610n 0)
VRI0 ri0 0 0
IRI1 0 ri1 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip1} 600n {ip1} 610n 0)
VRI1 ri1 0 0
IRI2 0 ri2 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip2} 600n {ip2} 610n 0)
VRI2 ri2 0 0
IRI3 0 ri3 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip3} 600n {ip3} 610n 0)
VRI3 ri3 0 0
IRI4 0 ri4 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip4} 600n {ip4} 610n 0)
VRI4 ri4 0 0
IRI5 0 ri5 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip5} 600n {ip5} 610n 0)
VRI5 ri5 0 0
IRI6 0 ri6 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip6} 600n {ip6} 610n 0)
VRI6 ri6 0 0
IRI7 0 ri7 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip7} 600n {ip7} 610n 0)
VRI7 ri7 0 0
IRI8 0 ri8 PWL(0 0 200n 0 210n -0.5 250n -0.5 260n 0 500n 0 510n {ip8} 600n {ip8} 610n 0)
VRI8 ri8 0 0
IRI9 0 ri9 PWL(0 0 200n 0 210n -2.4 250n -2.4 260n 0 500n 0 510n {ip9} 600n {ip9} 610n 0)
VRI9 ri9 0 0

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
  tran 0.2n 2u 0 10n uic
  let tend = time[length(time) - 1]
  if k = 1
    wrdata zap_pad1.dat v(pad1) v(vdd1) v(xbank.xs1.gate) v(xbank.rc1) i(l.xhbm.lhbm)
  end
  if tend > 1.999e-6
    let lost = 0

    * buffer voltage of the zapped pad
    let vb = 0
    let vb = v(pad$&k) - v(vss$&k)
    if length(vb) < 2
      let lost = lost + 1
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
      let peak[k - 1] = vecmax(vb)
      let density[k - 1] = jp * 1e3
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

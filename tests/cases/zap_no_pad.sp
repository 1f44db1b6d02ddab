lisca zap case: pad 5 missing

* parameters
.param zap_pad=1

* stand-in HBM tester
* Only its inductor current is saved: 0.6 A at 15 ns, 0.06 A at 300 ns.
.subckt hbm_tester OUT RET
LHBM OUT RET 1n
.ends hbm_tester
Xhbm hbm 0 hbm_tester
RHBM hbm 0 1
ITEST 0 hbm PWL(0 0 15n 0.6 300n 0.06)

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
VSS1 vss1 0 PWL(0 0 75n 0 77.5n 0.6 100n 0.6 102.5n 0)
VPAD1 pad1 vss1 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp1} 100n {vp1} 102.5n 0)
VSS2 vss2 0 PWL(0 0 75n 0 77.5n 0.7 100n 0.7 102.5n 0)
VPAD2 pad2 vss2 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp2} 100n {vp2} 102.5n 0)
VSS3 vss3 0 PWL(0 0 75n 0 77.5n 0.8 100n 0.8 102.5n 0)
VPAD3 pad3 vss3 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp3} 100n {vp3} 102.5n 0)
VSS4 vss4 0 PWL(0 0 75n 0 77.5n 0.9 100n 0.9 102.5n 0)
VPAD4 pad4 vss4 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp4} 100n {vp4} 102.5n 0)
VSS5 vss5 0 PWL(0 0 75n 0 77.5n 1 100n 1 102.5n 0)
* pad 5 left out
VSS6 vss6 0 PWL(0 0 75n 0 77.5n 1.1 100n 1.1 102.5n 0)
VPAD6 pad6 vss6 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp6} 100n {vp6} 102.5n 0)
VSS7 vss7 0 PWL(0 0 75n 0 77.5n 1.2 100n 1.2 102.5n 0)
VPAD7 pad7 vss7 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp7} 100n {vp7} 102.5n 0)
VSS8 vss8 0 PWL(0 0 75n 0 77.5n 1.3 100n 1.3 102.5n 0)
VPAD8 pad8 vss8 PWL(0 0 25n 0 27.5n -8 37.5n -8 40n 0 75n 0 77.5n {vp8} 100n {vp8} 102.5n 0)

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
IRI0 0 ri0 PWL(0 0 125n 0 127.5n {ip0} 150n {ip0} 152.5n 0)
VRI0 ri0 0 0
IRI1 0 ri1 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip1} 150n {ip1} 152.5n 0)
VRI1 ri1 0 0
IRI2 0 ri2 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip2} 150n {ip2} 152.5n 0)
VRI2 ri2 0 0
IRI3 0 ri3 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip3} 150n {ip3} 152.5n 0)
VRI3 ri3 0 0
IRI4 0 ri4 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip4} 150n {ip4} 152.5n 0)
VRI4 ri4 0 0
IRI5 0 ri5 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip5} 150n {ip5} 152.5n 0)
VRI5 ri5 0 0
IRI6 0 ri6 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip6} 150n {ip6} 152.5n 0)
VRI6 ri6 0 0
IRI7 0 ri7 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip7} 150n {ip7} 152.5n 0)
VRI7 ri7 0 0
IRI8 0 ri8 PWL(0 0 50n 0 52.5n -0.5 62.5n -0.5 65n 0 125n 0 127.5n {ip8} 150n {ip8} 152.5n 0)
VRI8 ri8 0 0
IRI9 0 ri9 PWL(0 0 50n 0 52.5n -2.4 62.5n -2.4 65n 0 125n 0 127.5n {ip9} 150n {ip9} 152.5n 0)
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

lisca slice pulse: 100 ns, 150 mA from a 50 ohm source into PAD, one slice unpowered

* includes
.include ../cells/io_slice.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13

* the slice alone, unpowered, its VSS as ground
* ESD_RC is held at VSS, as the power pads' capacitors hold it during a zap.
Xslice pad vdd 0 0 pg ng io_slice

* local load: the slice's share of the chip capacitance, and the predriver
* terminations that benches/env.spice gives every slice
RCHIP vdd chip 5
CCHIP chip 0 20p
RPG pg vdd 1k
RNG ng 0 1k

* pulse, 10 ns edges and 100 ns flat, from a 50 ohm source
* The open-circuit amplitude is 150 mA x 50 ohm plus the 6.0 V limit, so the
* source drives at least 150 mA into the pad while the pad stays under the
* limit, and more below it.
.param vlimit=6.0
VSRC src 0 pulse(0 {0.15*50+vlimit} 10n 10n 10n 100n 1)
RSRC src pad 50

* control
.control
set num_threads=1
save v(pad) v(vdd) v(xslice.gate) i(vsrc)
tran 0.1n 200n

* waveforms for scripts/plot_pulse.py
set wr_singlescale
set wr_vecnames
wrdata slice_pulse.dat v(pad) v(vdd) v(xslice.gate) i(vsrc)

* figures, failed if the transient stopped short
let tend = time[length(time) - 1]
if tend > 199.9e-9
  let vpk = vecmax(v(pad))
  let ipk = -1e3 * vecmin(i(vsrc))
  let vdk = vecmax(v(vdd))
  echo "vpad_peak = $&vpk"
  echo "ipad_peak_ma = $&ipk"
  echo "vdd_peak = $&vdk"
else
  echo "pulse_stopped_at = $&tend"
  echo "vpad_peak = failed"
end
.endc

.end

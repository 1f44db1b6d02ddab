lisca ramp case: replica 7 missing

* parameters
.param tstop=20u
.csparam tstop={tstop}

* stand-in replica currents
* Clamp 0 peaks at 40 mA at 6 us and falls 5 mA/us. Clamp 9 rises
* 7.5 mA/us to 30 mA at 8 us, then 1.25 mA/us to its own peak of
* 40 mA at 16 us. Their sum peaks at 8 us, at 30 + 30 = 60 mA, when
* neither current peaks. Slices 1 to 8 would add 1, 2, 3, 4, -5, 6,
* 7 and 8 mA, to a peak of 86 mA; replica 7 is left out. Slice 8
* pulses to 50 mA at 1 us.
IRI0 0 ri0 PWL(0 0 2u 0 6u 40m 14u 0)
VRI0 ri0 0 0
IRI1 0 ri1 1m
VRI1 ri1 0 0
IRI2 0 ri2 2m
VRI2 ri2 0 0
IRI3 0 ri3 3m
VRI3 ri3 0 0
IRI4 0 ri4 4m
VRI4 ri4 0 0
IRI5 0 ri5 -5m
VRI5 ri5 0 0
IRI6 0 ri6 6m
VRI6 ri6 0 0
* replica 7 left out
IRI8 0 ri8 PWL(0 8m 0.5u 8m 1u 50m 1.5u 8m)
VRI8 ri8 0 0
IRI9 0 ri9 PWL(0 0 4u 0 8u 30m 16u 40m 18u 0)
VRI9 ri9 0 0

* stand-in supply: 2 mA into a 1k load from 2 V
VSUP vsup 0 2
RSUP vsup 0 1k

* stand-in rails for the waveform file
VVDD9 vdd9 0 3.3
VVDD0 vdd0 0 3.3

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

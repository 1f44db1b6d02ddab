# lisca

lisca is a distributed active rail-clamp ESD network for a bank of eight
3.3 V I/O pads on IHP SG13G2. Under a 1 kV human-body-model zap on any pad
it holds that pad's output buffer at most 6.0 V above its local VSS, and the
powered bank leaks under 200 nA. Every clamp is a thick-oxide
`sg13_hv_nmos` kept in MOSFET conduction, because the kit's models have no
parasitic bipolar and no snapback.

Each of the two power pads at the ends of the bank holds a complete RC
trigger (rppd and cap_cmim), a three-inverter buffer with a release latch
and a 1200 um clamp. Their RC node is the ESD_RC bus, which runs through
every I/O slice. Each slice holds a 320 um clamp driven from ESD_RC by a
local inverter, a local cap_cmim from ESD_RC to VSS, and its output
buffer. During a zap the local
capacitor holds ESD_RC low at the slice itself, so each slice clamp turns on
from its own capacitor without waiting for the bus. The time-out is set
remotely by the rppd resistors in the power pads. A zap enters the VDD bus
through the drain junctions of the pad's output PMOS and leaves through the
clamps into the VSS bus. A negative zap leaves the pad through the drain
junctions of its output NMOS.

On a powered chip ESD_RC sits at the supply, so each power pad also holds
a detector: a PMOS that sees the rail rise about one threshold above
ESD_RC and then, through a tapered buffer and a coupling capacitor, pulls
the whole ESD_RC bus low for about 100 ns, so every clamp turns on as in
an unpowered zap. A lock-out timer releases the bank about 1 us after the
firing by pulling ESD_RC up to the rail, and re-arms the detector only
after every clamp has let go.

When the trigger times out under a held supply, the power pads release
first and their latch holds them off, and the slices let go when the
lock-out pulls ESD_RC up to the rail. No clamp gate rises again.

```
 position   0           1          2                 8          9
          VSS pad     I/O 1      I/O 2    ...      I/O 8      VDD pad
         +--------+  +-------+  +-------+         +-------+  +--------+
 VDD  ---| power  |--| slice |--| slice |-- ... --| slice |--| power  |--- VDD pad
 ESD_RC -| clamp  |--|       |--|       |-- ... --|       |--| clamp  |
 VSS  ---|        |--|       |--|       |-- ... --|       |--|        |
         +--------+  +-------+  +-------+         +-------+  +--------+
 VSS pad (zap return)   PAD1       PAD2              PAD8
 each pitch: 0.2 ohm VDD bus, 0.05 ohm VSS bus, 8 ohm of ESD_RC
```

## Results

The bank's figures below come from `signoff run signoff/lisca.toml` in the
CI run of commit f32e7c7 (`.ci/run` on a clean clone), model rows
included; every row that existed before reads there as it did in the
sign-off run of commit 4dcbed1 to the digits shown:
the extracted view (the drawn slice, extracted for capacitance by the
sign-off, in all eight positions, with the power clamps as schematics),
which CI's `signoff run` simulates for every row. Zap, hold and CDM rows
run unpowered at -20 and 85 C at each process corner, and the powered zap
at -20 and 85 C at the corner's supply; each cell gives the worst of the
two with its temperature. The corners are tt (3.3 V, 27 C), slow_cold
(ss, 3.0 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs
passives). Rows marked own row are the project's own, beside the locked
ones. Every row of the specification is met; two own rows are missed and
stand in `signoff/pending` with their reasons.

| Row | Limit | View | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- | --- |
| Buffer voltage at tt, 27 C (`vbuf_tt`) | at most 6.0 V | extracted | 4.39 V |  |  |
| Buffer voltage, eight zaps (`vbuf`) | at most 6.0 V | extracted | 4.49 V (85 C) | 4.64 V (85 C) | 4.35 V (85 C) |
| Spread of the eight peaks (`vbuf_spread`) | at most 10% | extracted | 2.46% (85 C) | 2.36% (85 C) | 2.49% (85 C) |
| Clamp current density (`clamp_density`) | at most 1.0 mA/um | extracted | 0.178 mA/um (-20 C) | 0.175 mA/um (-20 C) | 0.181 mA/um (-20 C) |
| Buffer voltage, stretch (`vbuf_stretch`) | at most 5.0 V | extracted | 4.49 V (85 C) | 4.64 V (85 C) | 4.35 V (85 C) |
| Trigger hold time (`hold_time`) | at least 600 ns | extracted | 1061 ns (85 C) | 1385 ns (-20 C) | 723.9 ns (85 C) |
| Hold time, 20 mismatch samples (`hold_mismatch`) | at least 600 ns | extracted | 1186 ns (least of 20) |  |  |
| Gate after time-out (`hold_release`) | at most 0.3 V | extracted | 2.0 uV (85 C) | 0.41 uV (85 C) | 6.6 uV (85 C) |
| Clamp current, supply ramp (`ramp_current`) | at most 1 mA | extracted | 0.64 uA | 0.65 uA | 0.64 uA |
| Clamp gate, 300 mV step (`step_gate`) | at most 0.3 V | extracted | 44.3 mV | 44.5 mV | 43.7 mV |
| Bank leakage at 3.3 V, 27 C (`leakage`) | at most 200 nA | extracted | 1.13 nA |  |  |
| Bank leakage, stretch (`leakage_hot`) | at most 2000 nA | extracted |  |  | 139 nA |
| Gate re-fires after release, own row (`gate_refires`) | at most 0 | extracted | 0 (-20 C) | 0 (-20 C) | 0 (-20 C) |
| Negative zap, local VSS to pad, own row (`vneg_max`) | at most 6.0 V | extracted | 2.66 V (85 C) | 2.74 V (85 C) | 2.58 V (85 C) |
| Clamp gate, 450 mV step from 1 ohm, own row (`step_margin`) | at most 0.3 V | extracted | 67.2 mV | 67.6 mV | 66.3 mV |
| Bank leakage settled, own row (`leak_settled`) | from -1 to 1% | extracted | 0.46% |  | 0.29% |
| Buffer voltage, powered zap, own row (`vbuf_powered`) | at most 6.0 V | extracted | **6.20 V (-20 C), missed** | **6.07 V (-20 C), missed** | **6.36 V (-20 C), missed** |
| Supply current after a powered zap, own row (`isup_after_ua`) | at most 10 uA | extracted | 0.0304 uA (-20 C) | 0.0879 uA (-20 C) | -0.575 uA (-20 C) |
| CDM at 125 V, own row (`cdm_vbuf_125`) | at most 6.0 V | extracted | 5.74 V (85 C) | 5.88 V (85 C) | 5.64 V (85 C) |
| CDM at 250 V, own row (`cdm_vbuf`) | at most 6.0 V | extracted | **10.4 V (85 C), missed** | **10.9 V (85 C), missed** | **10.1 V (85 C), missed** |
| Local rail, CDM at 250 V, own row (`cdm_rail`) | at most 6.0 V | extracted | 4.56 V (85 C) | 4.65 V (85 C) | 4.48 V (85 C) |
| Pad to local VSS, cross zaps from VSS_A to VSS_B, own row (`vbuf_cross`) | at most 6.0 V | extracted | 4.49 V (85 C) | 4.64 V (85 C) | 4.35 V (85 C) |
| The same, from VSS_B to VSS_A, own row (`vbuf_cross_back`) | at most 6.0 V | extracted | 4.49 V (85 C) | 4.64 V (85 C) | 4.35 V (85 C) |
| Receiver's gate to B's rails, own row (`xing_gate`) | at most 6.0 V | extracted | 2.93 V (85 C) | 3.07 V (85 C) | 2.82 V (-20 C) |
| The same, other direction, own row (`xing_gate_back`) | at most 6.0 V | extracted | 2.57 V (85 C) | 2.67 V (85 C) | 2.48 V (85 C) |
| VSS_A to VSS_B, own row (`vss_offset`) | at most 6.0 V | extracted | 1.10 V (-20 C) | 1.10 V (-20 C) | 1.10 V (-20 C) |
| The same, other direction, own row (`vss_offset_back`) | at most 6.0 V | extracted | 1.10 V (-20 C) | 1.10 V (-20 C) | 1.10 V (-20 C) |
| Link current density, own row (`link_jd`) | at most 1.0 mA/um | extracted | 0.657 mA/um (-20 C) | 0.658 mA/um (-20 C) | 0.657 mA/um (85 C) |
| The same, other direction, own row (`link_jd_back`) | at most 1.0 mA/um | extracted | 0.658 mA/um (85 C) | 0.658 mA/um (-20 C) | 0.657 mA/um (-20 C) |
| A's rail, +1 kV on A's VDD pad, own row (`rail_cross`) | at most 6.0 V | extracted | 2.38 V (85 C) | 2.52 V (85 C) | 2.25 V (85 C) |
| A's rail, -1 kV on A's VDD pad, own row (`rail_cross_back`) | at most 6.0 V | extracted | 1.72 V (-20 C) | 1.75 V (-20 C) | 1.69 V (-20 C) |
| Current across the boundary, one domain off, own row (`seq_ua`) | at most 1 uA | extracted | 0.54 nA (85 C) | 0.10 nA (85 C) | 5.26 nA (85 C) |
| Clamp current, B ramped with A on, own row (`seq_clamp_ma`) | at most 1 mA | extracted | 0.57 uA (85 C) | 0.53 uA (85 C) | 0.62 uA (85 C) |
| Model hold time against transistors (`model_hold`) | within 10% | model | -3.1% (1164 against 1201 ns) | -0.7% (1375 against 1385 ns) | -3.9% (696 against 724 ns) |
| Model hold time, own row (`model_hold_ns`) | at least 600 ns | model | 1164 ns | 1375 ns | 696.0 ns |

Signoff's own table marks the lisca rows "met on the schematic", because
the power clamps stay schematics; each run's `cells.spice` holds the
extracted slice.

The slice alone (`signoff/io_slice.toml`, `make slice` on commit eb9e345,
which ended SIGNOFF PASS, extracted view):

| Row | Limit | View | worst |
| --- | --- | --- | --- |
| 150 mA for 100 ns with 10 ns edges from a 50 ohm source, PAD to VSS (`slice_pulse`) | at most 6.0 V | extracted | 5.44 V (slow_cold, 85 C) |
| VDD bus, one pitch (`vdd_bus`) | at most 0.2 ohm | drawn | 0.040 ohm |
| VSS bus, one pitch (`vss_bus`) | at most 0.05 ohm | drawn | 0.020 ohm |
| Pad strap (`pad_strap`) | at most 0.05 ohm | drawn | 0.021 ohm |
| VDD strap (`vdd_strap`) | at most 0.05 ohm | drawn | 0.013 ohm |
| VSS strap (`vss_strap`) | at most 0.02 ohm | drawn | 0.0015 ohm |

The pulse's figure holds with its 10 ns edges: a 1 ns edge lifts the pad
above 6.0 V for about a nanosecond, while the clamp gate catches up with
VDD. The bus and strap figures are measured once on the drawn widths at the
kit's highest sheet resistance at 85 C, which bounds every corner. The
slice's sign-off also requires zero DRC errors and an LVS match, for the
slice alone and for a row of eight slices side by side.

The worst buffer voltage of an unpowered zap, 4.64 V at slow_cold and
85 C, leaves 1.36 V to the limit and meets the 5.0 V stretch goal. The
least hold time is 724 ns at fast_hot and 85 C, 21% over the limit; the
power pads' own RC releases them there before the lock-out does. On a
powered chip the buffer voltage reaches 6.05 to 6.36 V, about 2.5 ns
after the zap, before the detector has fired every clamp, with the power
pads' buffers driven straight from the detector (`doc/design_notes.rst`
records the nine attempts at the detector and the direct drive, change
by change). CDM at 125 V meets 6.0 V at every corner (5.88 V at worst)
with the slice's 96 output NMOS fingers; 250 V reads 9.9 to 10.9 V and
is out of reach within 200 um by the budget in `doc/design_notes.rst`.
The records outside CI add these figures:

- `runs/mismatch.md` (`make mismatch`, commit d060ae7, extracted): 100
  samples at tt, 27 C, give a least hold time of 1178 ns (mean 1207 ns,
  standard deviation 11.3 ns), and 20 at fast_hot, -20 C, 892 ns (mean
  911 ns, 9.2 ns). No sample re-fires.
- `runs/cdm.md` (`make cdm`, commit d060ae7): at tt, 27 C, extracted,
  every buffer and rail figure is within 6.0 V at 125 V (4.51 V charged
  positive, 5.68 V charged negative), none at 250 V (8.09 and 10.21 V) or
  500 V (13.2 and 17.7 V, the rail 7.26 V).
- `runs/extracted.md` (`make compare`, commit a1ed7b9, whose uncommitted
  changes were documents only): the tt zap of each pad on the schematic and
  on the extracted 96-finger slice agree within 1.6 mV, against 0.2 V.
- `runs/model.md` (`make model-compare`, commit c8c0653): the model rows
  above, the model's pad 1 zap 5 to 9% high and its ramp supply current
  within -4 to +13%.
- `runs/crossings.md` (`make crossings BENCHES="hold step ramp leak
  zap_powered"`, commit daef387, schematic): the hold, step, ramp, leakage
  and powered-zap benches at the six crossings of `runs/crossings.toml`,
  every row with a figure at every crossing: `hold_time` at least 724 ns,
  `hold_release` at most 6.7 uV, `step_gate` at most 46.7 mV,
  `step_margin` at most 71.0 mV, `ramp_current` at most 0.67 uA,
  `leakage` at most 109 nA, `isup_after_ua` at most 0.067 uA,
  `leak_settled` within 0.48 %, no re-fire; `vbuf_powered` 5.75 to 6.67 V,
  missed at four crossings (6.67 V at ss, -20 C, 3.6 V, bcs).
- `runs/upath.md`: the up-path of one slice's output PMOS drops 2.30 V at
  0.6 A from -20 to 85 C (schematic).

The pad's load and leakage (`signoff sim signoff/lisca.toml pad_cap
--corner tt`, then `--corner fast_hot`, circuits of commit 6327eb1,
bench of commit b0bb8ea, extracted, bank powered at the corner's
supply): 2.71 pF at 0 V and 2.71 pF at 3.3 V on the pad at tt, 27 C;
at fast_hot, 85 C, with the pad at 3.3 V and the supply at 3.6 V,
4.96 nA flows out of the pad (`pad_leak_3v3_na` = -4.96), since the
output PMOS's current from the higher supply outweighs the output
NMOS's off current.

![Zap on pad 1 of the powered bank](doc/zap_powered_pad1.png)

*Zap on pad 1 of the bank powered at 3.3 V, tt and 27 C, schematic,
circuits of commit 9d92055, from `make plot-powered`: PAD 1, VDD and VSS
at slice 1, ESD_RC at slice 1, the slice 1 and VSS-pad power clamp gates,
with the tester and supply currents below. The supply ramps from 0 at
3.6 V per 20 us and settles for 12 us before the tester steps at
30.3 us. The pad peaks at 6.21 V 2.5 ns after the step, the rail dips to
1.65 V against the supply's 10 nH and settles near 1.9 V, and the
lock-out releases the VSS pad's clamp 1.05 us after the step and slice 1
by 1.21 us.*

![CDM on pad 1](doc/cdm_pad1.png)

*CDM discharge of pad 1 at +250 and -250 V, tt and 27 C, schematic,
circuits of commit e2632bd, from `make plot-cdm`.*

![Cross zaps of pad 1 of each bank](doc/cross_zap_pad1.png)

*Cross zaps of two unpowered banks, pad 1 of A and pad 1 of B each at
+1 kV to the other bank's VSS pad, tt and 27 C, schematic, circuits of
commit da27c9f, from `make plot-cross`: the pads peak at 4.31 and 4.38 V,
the VSS pads stay within 0.91 and 1.03 V of each other, the receiver's
gate within 2.9 V of B's rails, and the link carries the tester's 0.61 A.*

![Hold test](doc/hold.png)

*Hold test at tt and 27 C, schematic, circuits of commit e2632bd, from
`make plot-hold`: the power pads release at 1197 and 1265 ns, the slices
from 1516 to 2027 ns, and no gate rises again.*

![Drawn slice](doc/io_slice_layout.png)

*The drawn I/O slice, 80 um by 198.4 um (15,872 um2), from `make
layout-png` (commit eb9e345): output PMOS at the pad edge (bottom), the
slice clamp, the output NMOS in four rows, then the gate pull-down, the
local capacitor and the core edge.*

The planted faults are `[[fault]]` entries: the trigger resistor R1 at a
quarter of its length (caught by `hold_time`, 337 to 578 ns, and by the
model's `model_hold_ns`, 350 to 500 ns), the slice clamp's gate wired to ESD_RC in the
schematic and the drawn slice alike (caught by the slice's `slice_pulse`,
13.4 to 13.5 V, since the clamp stays off with ESD_RC held low; `leakage`
reads 5.68e8 nA on it in a hand run at tt, but that run takes 42 CPU
minutes), the detector's pull-down wired past its time-out capacitor
(caught by `hold_release`, 1.46 to 1.69 V), and the slice's clamp drains
left off the VDD bus (caught by the slice's `lvs`). The figures of the
first three are from CI's faults check on commit 4dcbed1 (the model's
from `signoff sim signoff/lisca.toml model` on a patched copy of commit
379572c) and on commit a059a55 for the slice.

In the bank's `signoff run` on commit 4dcbed1, with eight runs side by
side on the 8 cores, one zap deck (eight pads, 2 us each) took about
3.3 minutes, one powered-zap deck (pads 1 and 8, 36 us each) 4.3, one
CDM deck (eight discharges of 4 ns) 2.7, one hold run about 1, one leak
run 4.1 and one model bench 6.2 (design notes, "CI's budget", which
gives every bench and the whole run). The pad capacitance bench took
16 s of CPU a corner with `signoff sim` (extracted, tt, slow_cold and
fast_hot, circuits of commit 6327eb1), about 9 s of it in ngspice; no row
uses it, so CI does not run it.

## Running it

On a fresh machine with the kit under `PDK_ROOT` (default `/opt/pdk`):

```
make           # the main job: the eight-pad zap at tt, 27 C, on the schematic, with its table of pads and peaks
make test      # the test cases, the drawn slice, then signoff run on signoff/io_slice.toml and signoff/lisca.toml
```

The test cases (`python3 tests/run_tests.py [-j N] [NAME ...]`) run side
by side on every core that the process may use unless `-j` says
otherwise, and print their lines in the cases' order. On this machine all
210 took 295 s of CPU and 105 s on the 8 cores (commit 006e76b).

Records too long for CI are make targets whose results are committed,
failures too:

| Target | Record |
| --- | --- |
| `make crossings` | each bench at each crossing of `runs/crossings.toml` (six, among them ss at 3.6 V and -20 C for the powered zap), in `runs/crossings.md` (`BENCHES="step leak"` picks some) |
| `make mismatch` | the hold bench over 100 fixed-seed samples at tt, 27 C, and 20 at fast_hot, -20 C, in `runs/mismatch.md` |
| `make compare` | the tt zap of each pad on the schematic and on the extracted slice, in `runs/extracted.md` |
| `make upath` | the output PMOS up-path, 0 to 0.7 A at -20, 27 and 85 C, in `runs/upath.md` |
| `make cdm` | CDM at 125, 250 and 500 V in both polarities on pads 1 and 8, tt, 27 C, extracted, in `runs/cdm.md` |
| `make domains` | every cross zap on every pad of both banks at tt, 27 C, extracted, and the sequence bench at each crossing of `runs/crossings.toml` with both domains at 3.0 and 3.6 V, in `runs/domains.md` |
| `make model-compare` | the model beside the transistors at each corner (hold time, pad 1 zap, supply ramp) with run times, in `runs/model.md` |

`make layout` draws the slice into `build/gds/io_slice.gds` and checks its
taps, `make busres` prints its drawn bus and strap resistances, `make
slice` runs its sign-off alone, `make layout-png` draws
`doc/io_slice_layout.png`, and `make plot` draws `doc/zap_pad1.png` from
the main job's run. `make plot-powered`, `make plot-cdm`, `make
plot-hold` and `make plot-cross` run the powered zap, the CDM bench, the
hold bench and the two cross-zap benches at tt, 27 C, on the schematic and
draw `doc/zap_powered_pad1.png`, `doc/cdm_pad1.png`, `doc/hold.png` and
`doc/cross_zap_pad1.png`. `JOBS` sets the cores of the
records (default 2).

Tools: GNU make, Python 3 with NumPy (the model's fits), Matplotlib (the
plots and their cases) and the klayout module, KLayout, Magic and Netgen
(for the sign-off's DRC, LVS and extraction), ngspice 45 with the kit's OSDI
models, Icarus Verilog (`iverilog -g2012`, the model), `patch`, and
`signoff`, the project's sign-off command. `.ci/run` installs the Debian
packages and the Python modules that it uses where they are missing.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason.

## Blocks

| Block | File | Ports |
| --- | --- | --- |
| `io_slice` | `cells/io_slice.spice` | PAD VDD VSS ESD_RC PGATE NGATE |
| `power_clamp` | `cells/power_clamp.spice` | VDD VSS ESD_RC |
| `lisca_bank` | `cells/lisca_bank.spice` | VDD0..VDD9 VSS0..VSS9 PAD1..PAD8 PGATE1..PGATE8 NGATE1..NGATE8 |
| `vss_link` | `cells/vss_link.spice` | VSSA VSSB |
| `xing_rx` | `cells/xing_rx.spice` | IN OUT VDDB VSSB |

`vss_link` and `xing_rx` are the boundary blocks of two banks in two supply
domains (the datasheet's "Two supply domains"). `vss_link` joins the two
grounds where the banks abut: sixteen of the kit's `diodevss_4kv`, eight a
direction in anti-parallel, which held the VSS pads within 0.91 V in a 1 kV
zap across the boundary (tt, 27 C, schematic) where diode-connected thick
NMOS of about the same area held 1.95 V (design notes). `xing_rx` is a receiver inverter in domain
B for a signal from domain A: a 4.9 kohm rppd, a gate-grounded NMOS down
clamp and an up clamp to VSSB only (an NMOS-diode detector, a gain stage and
a 20 um PMOS), so nothing on its gate reaches an unpowered VDDB. Its up
clamp leaks 5.3 nA at 3.6 V (ff, 85 C) and conducts 100 uA only at 7.1 to
8.7 V: a backstop for overstress, since no thick-MOS clamp that holds
3.6 V with nanoamperes conducts below 6 V at ss and -20 C; in the cross
zaps the gate stays near 3 V and the clamp does not conduct.

| Pin | Block | Direction | Domain | Meaning |
| --- | --- | --- | --- | --- |
| VSSA | `vss_link` | supply | VSS of A | A's VSS bus at its last position (its VDD pad's end) |
| VSSB | `vss_link` | supply | VSS of B | B's VSS pad at the boundary |
| IN | `xing_rx` | input | A's predriver | the signal from domain A, 0 to A's supply |
| OUT | `xing_rx` | output | B | the inverted signal to B's core logic |
| VDDB, VSSB | `xing_rx` | supply | B | B's rails beside the boundary |

The real-number model, `model/lisca_model.sv` (SystemVerilog, not for
synthesis, run in Icarus Verilog at a fixed step), gives each clamp's state
and current and the supply current for a supply waveform through a source
resistance or for an HBM zap on one pad. It solves the ten positions' VDD
and VSS bus nodes with their chip capacitance at every 1 ns step, steps
ESD_RC and each gate through its buffer's fitted transfer curve and lag,
and takes the clamps' current and the up-path from fitted laws. Every
parameter comes at run time from a file that `model/fit.py` writes from
block benches (`model/blocks/`) run on the transistors at the same corner.
`doc/model.rst` gives its equations, files and fits.

`io_slice` is drawn by `layout/io_slice.py` (`doc/slice_layout.rst`) and
judged by `signoff/io_slice.toml`, alone and as `io_slice_row`
(`cells/io_slice_row.spice`, `layout/io_slice_row.py`), eight slices side
by side at the 80 um pitch. Every bank bench simulates its
extraction in all eight positions. The power clamps are not drawn.

### Signal interface of the bank

| Pin | Direction | Domain | Meaning |
| --- | --- | --- | --- |
| VDD9 | supply | VDD, 3.0 to 3.6 V | the VDD pad |
| VSS0 | supply | VSS | the VSS pad, and the return of a zap |
| VDD0..VDD8, VSS1..VSS9 | supply | VDD, VSS | the ring's rails at each position, where the core's supply grid and decoupling join |
| PAD1..PAD8 | inout | VDD | the I/O pads |
| PGATE1..PGATE8 | input | VDD | output PMOS gate from the predriver (low drives PAD high) |
| NGATE1..NGATE8 | input | VDD | output NMOS gate from the predriver (high drives PAD low) |

ESD_RC and each clamp gate (`gate` inside `io_slice` and `power_clamp`)
are internal nets.

### Key parameters

| Parameter | Value |
| --- | --- |
| Output PMOS | 48 fingers of 25 um / 0.5 um, each its own instance; 4 on PGATE, 44 held off on VDD |
| Output NMOS | 96 fingers of 10 um / 0.6 um, each its own instance; 4 on NGATE, 92 held off on VSS, which carry a positive CDM charge |
| Slice clamp | 32 fingers of 10 um / 0.6 um |
| Slice inverter | PMOS 12 um / 0.5 um, NMOS 2 um / 1.2 um, so that the slices release after the power pads |
| Power clamp | 1200 um / 0.6 um, 120 fingers; buffer 4/2, 8/16, 120/2 um with a 2u/1.2u release latch |
| Trigger | rppd 300 kohm and cap_cmim 4 pF in each power pad; cap_cmim 0.5 pF in each slice; about 1.8 us |
| Powered-zap detector | in each power pad: PMOS 80 um / 0.5 um into rhigh 25 kohm, threshold 0.57 to 0.80 V of rail above ESD_RC; four-stage buffer; 3.75 pF into 25 kohm to a 100 um ESD_RC pull-down (about 100 to 300 ns); lock-out 375 kohm into 4 pF and a 20 um release PMOS (about 0.7 to 1.9 us) |
| Gate pull-downs | rhigh, about 200 kohm in a slice and 50 kohm in a power pad |
| Buses | VDD 0.2 ohm and VSS 0.05 ohm a pitch; straps of 0.05 ohm (pad, VDD) and 0.02 ohm (VSS) a slice |
| Slice | 80 um by 198.4 um drawn, 15,872 um2 |

## Benches

Every bench is a plain ngspice deck in `benches/` that includes the bank and
the bench environment (`benches/env.spice`: the HBM tester, 200 pF of chip
capacitance as ten 20 pF capacitors through 5 ohm, and 1 kohm predriver
terminations). The powered zap's tester, `hbm_powered`, is the same
network with its capacitor's far plate stepped from 0 to 1 kV in 0.1 ns
after the operating point, so it needs no `uic`. Clamp currents are read from replica devices that copy each
clamp's terminal voltages, so the probes survive extraction.

| Bench | Stimulus | Figures |
| --- | --- | --- |
| `zap.sp` | unpowered bank, each pad zapped in turn for 300 ns, each zap failed unless the tester's current has fallen under a quarter of its peak and the pad peaked in the first half | `vbuf_max`, `vbuf_spread_pct`, `clamp_jd_max`, `vbuf_padN`, `jd_padN` |
| `zap_negative.sp` | unpowered bank, pads 1 and 8 zapped in turn at -1 kV for 2 us | `vneg_max`, `vneg_padN` |
| `hold.sp` | unpowered, VDD pad to 5.0 V through 10 ohm with a 10 ns edge, 10 us | `hold_ns`, `gate_late_max`, `gate_refires` |
| `ramp.sp` | VDD pad from 0 at 3.6 V per 20 us to the corner's supply | `clamp_ipeak_ma`, `supply_ipeak_ma` |
| `step.sp` | 300 mV, then 450 mV supply step with a 1 ns edge from 1 ohm into the VDD pad, each from a supply ramp from 0 in the transient, with no operating point | `gate_max` (300 mV), `gate_margin_max` (450 mV) |
| `zap_powered.sp` | bank powered at the corner's supply through 1 ohm and 10 nH; the supply ramped from 0 at 3.6 V per 20 us and settled for 12 us, then pads 1 and 8 zapped in turn at 1 kV, each run ending 6 us after its zap (`benches/zap_powered_measure.spice` holds its probes and control) | `vbuf_powered`, `isup_after_ua`, `powered_settle_mv`, `firing_ns`, and per pad `vbuf_powered_padN`, `isup_after_ua_padN`, `powered_ipeak_a_padN`, `vrail_powered_padN`, `firing_ns_padN` (the rail 0.7 V above ESD_RC to ESD_RC at half rail, at the nearer power pad) |
| `leak.sp` | VDD pad from 0 at 3.6 V per 20 us to the corner's supply, then held until the last two 5 us windows agree within 0.5 % (paused each microsecond from 10 us after the ramp, 60 us at most); steps of at most 5 ns | `bank_na` (the last window's mean), `bank_drift_pct` (the window before it against the last) |
| `pad_cap.sp` | bank powered by a supply ramp of 3.6 V per 20 us to the corner's supply; pad 1 held by a source at 0 V, then 3.3 V, and ramped 40 mV up and down at 1 mV/ns at each (`benches/pad_cap_measure.spice` holds its stimulus, charge probe and control); no row judges it | `pad_cap_0v_pf`, `pad_cap_3v3_pf` (small-signal capacitance), `pad_leak_3v3_na` (current into the pad at 3.3 V), `pad_leak_drift_na` |
| `cdm.sp` | unpowered bank, field-induced CDM (`cdm_tester`: 0.5 pF to the field plate at each VSS position, a 3 nH and 74 ohm discharge head) on pads 1 and 8 at +-125 and +-250 V, 4 ns each; `benches/cdm_measure.py` reads the runs and fails a run whose discharge has not settled in its last nanosecond | `cdm_vbuf_125`, `cdm_vbuf`, `cdm_rail`, `cdm_jd`, `cdm_ipeak`, and each run's own |
| `cross_zap.sp`, `cross_zap_back.sp` | two unpowered banks at one boundary (`cross_zap_netlist.spice`: `vss_link`, 1 kohm of substrate, a bench predriver in A driving `xing_rx` in B); 1 kV HBM, 300 ns a zap, on pads 1 and 8 of A to B's VSS pad, pads 1 and 8 of B to A's VSS pad and A's VDD pad to B's VSS pad, split by the direction of the current across the boundary (`cross_zap`: A's pins positive, B's negative; `cross_zap_back` the others); `cross_zap_measure.spice` holds the probes and control | `vbuf_cross`, `xing_gate`, `vss_offset`, `link_jd`, `rail_cross`, and each zap's own (`vbuf_cross_a1_pos` and so on) |
| `sequence.sp` | two banks from no operating point, one transient for each state of A's predriver: A ramps at 3.6 V per 20 us with B at 0 V, B ramps in 20 us with A on, A ramps down; steps of at most 400 ns (`sequence_measure.spice`) | `seq_ua` (the current across the boundary, each way, over the microsecond before each settled state), `seq_clamp_ma` (the twenty clamps' current while B ramps), `link_ua_300mv`, and each state's own |
| `xing.sp` | the crossing receiver with the bench predriver, both domains at 3.0 V and then 3.6 V, one edge each way (`xing_measure.spice`); no row judges it | `xing_delay_ns` and each edge's own |
| `slice_pulse.sp` | the slice alone, unpowered, ESD_RC at VSS: 150 mA for 100 ns with 10 ns edges from 50 ohm into PAD | `vpad_peak` |
| `model` (`model/bench.py`) | block benches and fit, then the model and the transistors on the hold test (`benches/hold_stimulus.spice`, shared with `hold.sp`), a 1 kV zap on pad 1 and the supply ramp | `hold_model_ns`, `hold_ns`, `hold_error_pct`, `vbuf_model_pad1`, `vbuf_pad1` |

The buffer voltage is V(PAD) minus the VSS bus node of the same slice. A
gate's hold time runs from the start of the supply edge to its first fall
below half its local rail after it has risen above 0.9 of that rail, and
`gate_refires` counts every rise back above half the rail after that. Each
zap starts its figures from a failing value, and a zap whose transient ends
early keeps it, so the deck then prints failed figures. The powered zap
prints its two figures only when both pads' runs pass their pre-checks:
before the step every rail (each position's VDD to its VSS, and ESD_RC at
both power pads) within 10 mV of the supply, and the tester's peak current
within 0.55 to 0.67 A. `isup_after_ua` is the supply current averaged over
the last microsecond, the worse of both pads.

## Documents

- [`doc/datasheet.rst`](doc/datasheet.rst): the datasheet, a user guide with pins, results, curves, area and limits.
- `doc/design_review.rst`: the findings of the plan's review, with the test
  that covers each.
- `doc/design_notes.rst`: design failures met, with their cause and fix.
- `doc/slice_layout.rst`: the layout rules and the drawn slice.
- `doc/model.rst`: the real-number model's equations, its files and its fits.
- `runs/upath.md`, `runs/crossings.md`, `runs/mismatch.md`,
  `runs/extracted.md`, `runs/model.md`, `runs/cdm.md`, `runs/domains.md`:
  the records above.
- `signoff/pending`: every row, cell and fault not yet met or built.

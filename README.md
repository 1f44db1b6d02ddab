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

When the trigger times out under a held supply, the power pads release
first and their latch holds them off, and then the slices release slowly
as ESD_RC catches up with the rail. No clamp gate rises again.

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

RESULTS

## Running it

On a fresh machine with the kit under `PDK_ROOT` (default `/opt/pdk`):

```
make           # the main job: the eight-pad zap at tt, 27 C, on the schematic, with its table of pads and peaks
make test      # the test cases, the drawn slice, then signoff run on signoff/io_slice.toml and signoff/lisca.toml
```

Records too long for CI are make targets whose results are committed,
failures too:

| Target | Record |
| --- | --- |
| `make crossings` | each bench at each crossing of `runs/crossings.toml`, in `runs/crossings.md` (`BENCHES="step leak"` picks some) |
| `make mismatch` | the hold bench over 100 fixed-seed samples at tt, 27 C, and 20 at fast_hot, -20 C, in `runs/mismatch.md` |
| `make compare` | the tt zap of each pad on the schematic and on the extracted slice, in `runs/extracted.md` |
| `make upath` | the output PMOS up-path, 0 to 0.7 A at -20, 27 and 85 C, in `runs/upath.md` |

`make layout` draws the slice into `build/gds/io_slice.gds` and checks its
taps, `make busres` prints its drawn bus and strap resistances, `make
slice` runs its sign-off alone, `make layout-png` draws
`doc/io_slice_layout.png`, and `make plot` draws `doc/zap_pad1.png` from
the main job's run. `JOBS` sets the cores of the records (default 2).

Tools: GNU make, Python 3 with the klayout module, KLayout, Magic and
Netgen (for the sign-off's DRC, LVS and extraction), ngspice 45 with the
kit's OSDI models, `patch`, and `signoff`, the project's sign-off command.
`make plot` also needs matplotlib (`python3 -m pip install matplotlib`).
`.ci/run` installs the Debian packages and the klayout module that it uses.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason.

## Blocks

| Block | File | Ports |
| --- | --- | --- |
| `io_slice` | `cells/io_slice.spice` | PAD VDD VSS ESD_RC PGATE NGATE |
| `power_clamp` | `cells/power_clamp.spice` | VDD VSS ESD_RC |
| `lisca_bank` | `cells/lisca_bank.spice` | VDD0..VDD9 VSS0..VSS9 PAD1..PAD8 PGATE1..PGATE8 NGATE1..NGATE8 |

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
| Output NMOS | 48 fingers of 10 um / 0.6 um, each its own instance; 4 on NGATE, 44 held off on VSS |
| Slice clamp | 32 fingers of 10 um / 0.6 um |
| Slice inverter | PMOS 12 um / 0.5 um, NMOS 2 um / 1.2 um, so that the slices release after the power pads |
| Power clamp | 1200 um / 0.6 um, 120 fingers; buffer 4/2, 8/16, 120/2 um with a 2u/1.2u release latch |
| Trigger | rppd 300 kohm and cap_cmim 4 pF in each power pad; cap_cmim 0.5 pF in each slice; about 1.8 us |
| Gate pull-downs | rhigh, about 200 kohm in a slice and 50 kohm in a power pad |
| Buses | VDD 0.2 ohm and VSS 0.05 ohm a pitch; straps of 0.05 ohm (pad, VDD) and 0.02 ohm (VSS) a slice |
| Slice | 80 um by 166.8 um drawn, 13,344 um2 |

## Benches

Every bench is a plain ngspice deck in `benches/` that includes the bank and
the bench environment (`benches/env.spice`: the HBM tester, 200 pF of chip
capacitance as ten 20 pF capacitors through 5 ohm, and 1 kohm predriver
terminations). Clamp currents are read from replica devices that copy each
clamp's terminal voltages, so the probes survive extraction.

| Bench | Stimulus | Figures |
| --- | --- | --- |
| `zap.sp` | unpowered bank, each pad zapped in turn for 2 us | `vbuf_max`, `vbuf_spread_pct`, `clamp_jd_max`, `vbuf_padN`, `jd_padN` |
| `zap_negative.sp` | unpowered bank, pads 1 and 8 zapped in turn at -1 kV for 2 us | `vneg_max`, `vneg_padN` |
| `hold.sp` | unpowered, VDD pad to 5.0 V through 10 ohm with a 10 ns edge, 10 us | `hold_ns`, `gate_late_max`, `gate_refires` |
| `ramp.sp` | VDD pad from 0 at 3.6 V per 20 us to the corner's supply | `clamp_ipeak_ma` |
| `step.sp` | 300 mV supply step with a 1 ns edge | `gate_max` |
| `leak.sp` | settled at the corner's supply | `bank_na` |
| `slice_pulse.sp` | the slice alone, unpowered, ESD_RC at VSS: 150 mA for 100 ns from 50 ohm into PAD | `vpad_peak` |

The buffer voltage is V(PAD) minus the VSS bus node of the same slice. A
gate's hold time runs from the start of the supply edge to its first fall
below half its local rail after it has risen above 0.9 of that rail, and
`gate_refires` counts every rise back above half the rail after that. Each
zap starts its figures from a failing value, and a zap whose transient ends
early keeps it, so the deck then prints failed figures.

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the test
  that covers each.
- `doc/design_notes.rst`: design failures met, with their cause and fix.
- `doc/slice_layout.rst`: the layout rules and the drawn slice.
- `runs/upath.md`, `runs/crossings.md`, `runs/mismatch.md`,
  `runs/extracted.md`: the records above.
- `signoff/pending`: every row, cell and fault not yet met or built.

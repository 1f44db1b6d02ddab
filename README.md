# lisca

lisca is a distributed active rail-clamp ESD network for a bank of eight
3.3 V I/O pads on IHP SG13G2. Under a 1 kV human-body-model zap on any pad
it holds that pad's output buffer at most 6.0 V above its local VSS, and the
powered bank leaks under 200 nA. Every clamp is a thick-oxide
`sg13_hv_nmos` kept in MOSFET conduction, because the kit's models have no
parasitic bipolar and no snapback.

Each of the two power pads at the ends of the bank holds a complete RC
trigger (rppd and cap_cmim), a three-inverter buffer and a 1200 um clamp.
Their RC node is the ESD_RC bus, which runs through every I/O slice. Each
slice holds a 240 um clamp driven from ESD_RC by a local inverter, a local
cap_cmim from ESD_RC to VSS, and its output buffer. During a zap the local
capacitor holds ESD_RC low at the slice itself, so each slice clamp turns on
from its own capacitor without waiting for the bus. The time-out is set
remotely by the rppd resistors in the power pads. A zap enters the VDD bus
through the drain junctions of the pad's output PMOS and leaves through the
clamps into the VSS bus.

```
 position   0           1          2                 8          9
          VSS pad     I/O 1      I/O 2    ...      I/O 8      VDD pad
         +--------+  +-------+  +-------+         +-------+  +--------+
 VDD  ---| power  |--| slice |--| slice |-- ... --| slice |--| power  |--- VDD pad
 ESD_RC -| clamp  |--|       |--|       |-- ... --|       |--| clamp  |
 VSS  ---|        |--|       |--|       |-- ... --|       |--|        |
         +--------+  +-------+  +-------+         +-------+  +--------+
 VSS pad (zap return)   PAD1       PAD2              PAD8
 each pitch: 0.2 ohm VDD bus, 0.05 ohm VSS bus, 8 ohm and 10 fF of ESD_RC
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from
one run of `signoff run signoff/lisca.toml` in a clean clone of commit
6069d61 under `CI=true bash .ci/run` on 2026-12-23. Zap and hold rows run
unpowered at -20 and 85 C at each process corner, and each cell gives the
worse of the two with its temperature. The corners are tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C,
bcs passives). No row is missed.

| Row | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Buffer voltage at tt, 27 C (`vbuf_tt`) | at most 6.0 V | 4.48 V | | |
| Buffer voltage, eight zaps (`vbuf`) | at most 6.0 V | 4.60 V (85 C) | 4.76 V (85 C) | 4.45 V (85 C) |
| Spread of the eight peaks (`vbuf_spread`) | at most 10% | 2.17% (85 C) | 2.21% (85 C) | 2.17% (85 C) |
| Clamp current density (`clamp_density`) | at most 1.0 mA/um | 0.199 (-20 C) | 0.195 (-20 C) | 0.202 (-20 C) |
| Buffer voltage, stretch (`vbuf_stretch`) | at most 5.0 V | 4.60 V (85 C) | 4.76 V (85 C) | 4.45 V (85 C) |
| Trigger hold time (`hold_time`) | at least 600 ns | 815 ns (-20 C) | 984 ns (-20 C) | 654 ns (-20 C) |
| Hold time, 20 mismatch samples (`hold_mismatch`) | at least 600 ns | 831 ns (27 C) | | |
| Gate after time-out (`hold_release`) | at most 0.3 V | 0.5 uV (85 C) | 1.2 uV (85 C) | 0.6 uV (85 C) |
| Clamp current, supply ramp (`ramp_current`) | at most 1 mA | 0.44 uA | 0.44 uA | 0.44 uA |
| Clamp gate, 300 mV step (`step_gate`) | at most 0.3 V | 8.1 mV | 7.7 mV | 8.5 mV |
| Bank leakage at 3.3 V, 27 C (`leakage`) | at most 200 nA | 2.2 nA | | |
| Bank leakage, stretch (`leakage_hot`) | at most 2000 nA | | | 201 nA |
| Model hold time against transistors (`model_hold`) | within 10% | not built | not built | not built |

The worst buffer voltage leaves 1.24 V to the limit and also meets the 5.0 V
stretch goal. The up-path of one slice's output PMOS drops 2.30 V at 0.6 A
from -20 to 85 C (`runs/upath.md`). In hand runs of the zap deck at tt and
27 C on pads 1, 4 and 8 (schematic, the circuits of commit 6069d61), every clamp gate passes 1 V within 2.5
to 2.8 ns, the slice next to the zapped pad carries the most current of the
eight slices (46, 42 and 43 mA, against 220 and 195 mA in the nearer
1200 um power clamp), and the buffer voltage peaks at 17 to 19 ns, with the
tester current (0.61 A).

![Zap on pad 1](doc/zap_pad1.png)

*Zap on pad 1 at tt and 27 C, schematic, from `make plot` (the main job's
run of `benches/zap.sp`): PAD 1, VDD at slice 1, the slice 1 clamp gate and
ESD_RC at slice 1, with the tester current below.*

What is not met or not built yet is listed in `signoff/pending`: the
real-number model, the drawn and extracted slice with its analog
configuration, the three planted faults, and the chatter of the power
clamps after time-out (see `doc/design_notes.rst`).

That run took 35 minutes on 8 cores, of which the sign-off's benches took
33 minutes. One zap deck (eight pads) took 2.0 to 3.0 minutes and one hold
run 7 to 10 minutes, most of it spent in the chatter after time-out.

## Running it

On a fresh machine with the kit under `PDK_ROOT` (default `/opt/pdk`):

```
make          # the main job: the eight-pad zap at tt, 27 C, with its table of pads and peaks
make test     # the project's own test cases, then `signoff run signoff/lisca.toml`
make crossings # each bench at each crossing of runs/crossings.toml into runs/crossings.md (BENCHES="step leak" picks some)
make mismatch  # hold bench over fixed-seed mismatch at tt, 27 C, and fast_hot, -20 C, into runs/mismatch.md
```

`make upath` records the output PMOS up-path in `runs/upath.md`, and
`make plot` draws `doc/zap_pad1.png` from the main job's run.

Tools: GNU make, Python 3, ngspice 45 with the kit's OSDI models, `patch`,
and `signoff`, the project's sign-off command. `make plot` also needs
matplotlib (`python3 -m pip install matplotlib`). `.ci/run` installs the
Debian packages it uses. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, each row with its reason.

## Blocks

| Block | File | Ports |
| --- | --- | --- |
| `io_slice` | `cells/io_slice.spice` | PAD VDD VSS ESD_RC PGATE NGATE |
| `power_clamp` | `cells/power_clamp.spice` | VDD VSS ESD_RC |
| `lisca_bank` | `cells/lisca_bank.spice` | VDD0..VDD9 VSS0..VSS9 PAD1..PAD8 PGATE1..PGATE8 NGATE1..NGATE8 |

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
| Output NMOS | 4 fingers of 10 um / 0.6 um |
| Slice clamp | 24 fingers of 10 um / 0.6 um |
| Power clamp | 1200 um / 0.6 um, 120 fingers |
| Trigger | rppd 250 kohm and cap_cmim 4 pF in each power pad; cap_cmim 0.5 pF in each slice; about 1.5 us |
| Gate pull-downs | rhigh, about 200 kohm in a slice and 50 kohm in a power pad |
| Buses | VDD 0.2 ohm and VSS 0.05 ohm a pitch; straps of 0.05 ohm (pad, VDD) and 0.02 ohm (VSS) a slice |

## Benches

Every bench is a plain ngspice deck in `benches/` that includes the bank and
the bench environment (`benches/env.spice`: the HBM tester, 200 pF of chip
capacitance as ten 20 pF capacitors through 5 ohm, and 1 kohm predriver
terminations). Clamp currents are read from replica devices that copy each
clamp's terminal voltages, so the probes survive extraction.

| Bench | Stimulus | Figures |
| --- | --- | --- |
| `zap.sp` | unpowered bank, each pad zapped in turn for 2 us | `vbuf_max`, `vbuf_spread_pct`, `clamp_jd_max`, `vbuf_padN`, `jd_padN` |
| `hold.sp` | unpowered, VDD pad to 5.0 V through 10 ohm with a 10 ns edge, 10 us | `hold_ns`, `gate_late_max` |
| `ramp.sp` | VDD pad from 0 at 3.6 V per 20 us to the corner's supply | `clamp_ipeak_ma` |
| `step.sp` | 300 mV supply step with a 1 ns edge | `gate_max` |
| `leak.sp` | settled at the corner's supply | `bank_na` |

The buffer voltage is V(PAD) minus the VSS bus node of the same slice. A
gate's hold time runs from the start of the supply edge to its first fall
below half its local rail after it has risen above 0.9 of that rail. Each
zap starts its figures from a failing value, and a zap whose transient ends
early keeps it, so the deck then prints failed figures.

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the test
  that covers each.
- `doc/design_notes.rst`: design failures met, with their cause and fix.
- `runs/upath.md`: the up-path of one slice's output PMOS.
- `runs/crossings.md`, `runs/mismatch.md`: the crossing and mismatch
  records, from `make crossings` and `make mismatch`.
- `signoff/pending`: every row, cell and fault not yet met or built.

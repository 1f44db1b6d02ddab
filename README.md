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

RESULTS_TABLE

## Running it

On a fresh machine with the kit under `PDK_ROOT` (default `/opt/pdk`):

```
make          # the main job: the eight-pad zap at tt, 27 C, with its table of pads and peaks
make test     # the project's own test cases, then `signoff run signoff/lisca.toml`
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
- `signoff/pending`: every row, cell and fault not yet met or built.

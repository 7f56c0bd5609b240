# Caunif

Caunif is a self-calibrating image-reject filter for the 40 MHz first IF of a dual-conversion receiver, on IHP SG13G2 (sg13_lv devices). It passes the wanted signal at 40 MHz and notches its image at 36 MHz. The filter is a transconductor driving the pole-zero impedance Z(s) = (L(C1+C3)s^2+1)/(C1 C3 L s^3+C3 s), whose inductor is a gm-C gyrator. A 7-bit current DAC trims the gyrator transconductance, and an on-chip search puts the notch on a 36 MHz pilot before use.

```
 pins        package          chip
 inp/inn ──[3.15 nH]──┬── gm_input ──X── C3 ──T──┬── C1 ──┬── gyrator ── buffer ── outp/outn ── mixer model
 100 Ω diff          0.66 pF        (Gm_in)       │  tank  │  (gm_cell × 2,            │
                                                   └────────┘   Cg = 10 pF)             └── comparator ── cmp
                        bias ── dac ◄── code[6:0], half ◄── search (SystemVerilog) ◄── clk, rst_n, start, cmp
```

## Results

Figures below are from the schematic (no block is drawn yet) and come from `signoff sim signoff/caunif.toml BENCH --corner CORNER` runs of the named bench on 2026-12-24, on the design as committed. CI reruns every bench that a row uses in `signoff run` (its 2026-12-24 run on a fresh clone gave the same corner figures); it does not run gm_codes and comparator_offset, which carry no row. "Worst" is the worst of the five corners of the limits file. Rows marked open stand on signoff/pending with their reason.

| Row | Limit | Typical | Worst corner | Bench | State |
|---|---|---|---|---|---|
| function_tt | >= 30 dB | 37.3 dB (code 46) | | calibration | met |
| function | >= 30 dB | 37.3 dB | 23.6 dB at ss_1p08V_85C | calibration | open |
| image_rejection | >= 30 dB | 37.3 dB | 24.5 dB at ss_1p08V_85C | ac | open |
| notch | +-0.5% | -0.39% | -1.25% at ss_1p08V_85C, +0.95% at ff_1p32V_m20C | calibration | open |
| gain | 5 to 15 dB | 7.5 dB | 2.0 dB at ss_1p08V_85C, 16.8 dB at ff_1p32V_m20C | ac | open |
| noise | <= 90 nV/rtHz | 57.0 | 64.5 at ff_1p32V_85C | noise | met |
| im3 | <= -40 dBc | -20.2 dBc | -10.3 dBc at ff_1p32V_m20C | im3 | open |
| power | <= 3.6 mW (tt) | 3.15 mW | | power | met |
| q_range | 35 to 70 | 40.2 to 43.4 | 26.3 to 29.2 at ss_1p08V_85C | q | open |
| stability | >= 45 deg | 54.5 deg | 50.0 deg at ff_1p32V_m20C | stability | met |
| startup | <= 5 us | 0.39 us | 0.58 us at ss_1p08V_85C | startup | met |
| image_rejection_mismatch | >= 30 dB, 10 samples | 36.9 to 40.4 dB | | ac | met |
| notch_mismatch | +-0.5%, 5 samples | -0.45% to +0.22% | | calibration | met |
| logic_bench | 0 failures | 0 | | logic | met |
| ir_yield, model_agreement | | not built | | model | open |
| logic_setup, logic_hold, logic_route | | not built | | flow | open |
| ir_stretch (stretch) | >= 40 dB | 37.3 dB | | ac | unmet |
| im3_stretch (stretch) | <= -46 dBc | -20.2 dBc | -10.3 dBc at ff_1p32V_m20C | im3 | unmet |

The project's own benches carry no row:

| Bench | Figure | Typical |
|---|---|---|
| gm_codes | cell gm at codes 0, 64 and 127 | 1.60, 2.14 and 2.88 mS (-25.3% and +34.6% of code 64) |
| gm_codes | largest and smallest gm step | 0.510% (at code 64) and 0.414% |
| comparator_offset | residual offset after auto-zero, five mismatch samples | worst 0.155 mV at tt, 0.227 mV at ss_1p08V_m20C, 0.133 mV at ff_1p32V_85C |
| comparator_offset | supply current when enabled, and when off | 69 uA and 2 nA |
| ac | DC offset across node X, ten mismatch samples | -91 to +106 mV |

The calibration at typical runs 16.9 us of pilot (19 trials of 32 cycles, the coarse search in 8-code steps) and takes about 10 minutes of ngspice.

## Design summary

Each gyrator cell is a lightly degenerated, cascoded NMOS pair at about 0.5 mA per device, with PMOS loads of which a fixed part follows the DAC and a trim part is set by a resistive-sense CMFB. A cross-coupled pair of long devices, whose tail copies the DAC's `ineg` output, sets the loaded Q. The DAC is one current-steering core in sixteen segments of eight codes, mirrored to both tails, both negative-conductance pairs and gm_input, and all of it hangs off a constant-gm reference on rppd. Each segment has its own binary cells, with an LSB that grows with the current so that the cell's gm moves by a nearly constant step per code, and the cells stay on once the code has passed their segment. While the comparator is enabled, gm_input runs at a quarter of its current so the 200 mVpp pilot does not compress the gyrator cells. The comparator has a CR lead network, an auto-zeroed preamplifier with output offset storage, a track and hold, and a StrongARM latch. doc/design_notes.md records how the design got here, and doc/design_review.rst the review findings and what covers each.

The DAC over the corners (schematic, `gm_codes` and `ac`):

| Corner | gm steps | Trimmed code | DAC supply at code 64 |
|---|---|---|---|
| tt | 0.414% to 0.510% | 59 | 77.0 uA |
| ss_1p08V_m20C | 0.436% to 0.543% | 104 | 57.9 uA |
| ss_1p08V_85C | 0.355% to 0.477% | 121 | 81.8 uA |
| ff_1p32V_m20C | 0.430% to 0.535% | 7 | 73.7 uA |
| ff_1p32V_85C | 0.353% to 0.542% | 6 | 110.6 uA |

The crossings trim to codes 76, 54, 44 and 63 (ss_1p08V_m20C_typ, ff_1p08V_85C, ss_bcs_1p08V_m20C, ff_wcs_1p32V_85C). The three codes outside 8 to 119 are on the pending list.

## Open items

signoff/pending lists every row not met, with its measured figure, and every part of the specification not built yet: the Python model, the logic's OpenROAD flow, the gyrator layout and its extracted configuration, three of the four planted faults, and a DC servo at node X. `make test` prints it after the sign-off runs.

## Tools

The project needs these on the machine (CI installs the Python packages itself):

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure is on signoff/pending |
| ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`) | every bench, and the logic co-simulated through `d_cosim` |
| Icarus Verilog 13 | the search logic's testbench and the `.vvp` that `d_cosim` loads |
| Python 3 with NumPy and pytest | measurements, the calibration and stability benches, and their tests |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, models and the standard cells that buffer the code |

Two commands do all the set-up on a fresh machine:

```
make        # runs the calibration at typical and prints its figures
make test   # what .ci/run runs: the Python tests, signoff run on each configuration, and the pending list
```

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and `caunif.sp`, the top level; `gyrator.sp` is typed out by `gyrator.py` |
| `layout/` | the gyrator core's KLayout script (`make layout`) and the script that draws its picture (`make picture`) |
| `rtl/` | the search logic and its wrapper for `d_cosim` |
| `benches/` | ngspice decks, the shared bench fixture and trim search, and the logic bench script |
| `caunif/` | Python: the calibration and stability benches, and the measurements they and the decks use |
| `tests/` | pytest tests of the measurements, and the logic's Icarus testbench |
| `signoff/` | `caunif.toml`, the locked limits it includes, and `pending`, the open items |
| `doc/` | the design review table, the design notes and the picture of the gyrator core's layout |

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

The extracted column comes from `signoff run signoff/caunif.toml` inside `.ci/run` on a fresh clone on 2026-12-24, and again on 2026-12-25 with the power-up rows added, which gave the same figures for every earlier row. The gyrator is the project's extraction of the drawn core (Magic's, with identical fingers combined), and the other blocks are their schematics. signoff's values.csv labels these runs "schematic" because the other blocks are not drawn. The schematic column comes from earlier `signoff sim signoff/caunif.toml BENCH --corner tt --schematic` runs of the same day, before the leaner DAC and the strobed latch, whose core carries none of the drawn wiring (doc/design_notes.md, "Wiring of the drawn core three times the estimate"), so it trims to lower codes. "Worst" is the worst of the five corners on the extracted core. Open rows stand on signoff/pending with their reason, and the run ends in `SIGNOFF OPEN`; only `SIGNOFF PASS` is signed off.

| Row | Limit | Typical, extracted | Typical, schematic | Worst corner, extracted | Bench | State |
|---|---|---|---|---|---|---|
| function_tt | >= 30 dB | 35.7 dB (code 63) | | | calibration | met |
| function | >= 30 dB | 35.7 dB | | 27.6 dB at ss_1p08V_85C | calibration | open |
| image_rejection | >= 30 dB | 35.7 dB (code 63) | 35.0 dB (code 35) | 26.3 dB at ss_1p08V_85C | ac | open |
| notch | +-0.5% | -0.34% | | -0.37% at ss_1p08V_m20C | calibration | met |
| gain | 5 to 15 dB | 5.9 dB | 4.3 dB | 1.6 dB at ss_1p08V_85C | ac | open |
| noise | <= 90 nV/rtHz | 83.3 | | 95.8 at ff_1p32V_85C | noise | open |
| im3 | <= -40 dBc | -38.3 dBc | | -18.0 dBc at ff_1p32V_m20C | im3 | open |
| power | <= 3.6 mW (tt) | 3.33 mW | 3.24 mW | | power | met |
| q_range | 35 to 70 | 37.4 to 48.3 | 40.6 to 43.7 | 23.9 at ss_1p08V_85C, 81.7 at ff_1p32V_m20C | q | open |
| stability | >= 45 deg | 69.9 deg | | 68.5 deg at ss_1p08V_m20C | stability | met |
| startup (bias, common-mode and offset loops, not the DAC's currents) | <= 5 us | 0.48 and 1.21 us | | 1.66 us at ss_1p08V_m20C | startup | met |
| image_rejection_mismatch | >= 30 dB, 10 samples | 33.4 to 36.7 dB | | | ac | met |
| notch_mismatch | +-0.5%, 5 samples | -0.62% to -0.04% | | | calibration | open |
| logic_bench | 0 failures | 0 | | | logic | met |
| powerup_start (search 20 us after the supply ramp) | >= 30 dB | 35.7 dB (code 63) | | 35.9 dB (code 107) at ss_1p08V_m20C | powerup_wait | met |
| powerup_notch (search 20 us after the supply ramp) | +-0.5% | -0.34% | | -0.37% at ss_1p08V_m20C | powerup_wait | met |
| powerup_start_5us (search 5 us after the supply ramp) | >= 30 dB | | | -1.3 dB (code 0) at ss_1p08V_m20C | powerup_5us | listed miss |
| ir_yield, model_agreement | | not built | | | model | open |
| logic_setup, logic_hold, logic_route | | not built | | | flow | open |
| ir_stretch (stretch) | >= 40 dB | 35.7 dB | | | ac | unmet |
| im3_stretch (stretch) | <= -46 dBc | -38.3 dBc | | -18.0 dBc at ff_1p32V_m20C | im3 | unmet |

At every corner the calibration now ends on the same code as the benches' .ac search, except at ss_1p08V_85C (126 against 124), where the DAC's top codes cannot bring the notch quite onto the pilot and Q is 24 to 30. Rows of the project's own, from the same run: `gm_step` 0.543% at ss_1p08V_m20C (at most 0.55%, met), `code_margin` 12 to 124 (8 to 119, open), `x_offset` -6.5 to +4.6 mV at tt and -3.1 to +3.6 mV at ss_1p08V_m20C (met), `comparator_path_phase` 10.5 to 15.4 degrees (met), `comparator_offset` -0.12 to +0.20 mV (0.12 mV, open), `cell_ring_margin` 12.9 dB at worst (met) and `pilot_compression` -0.01 to +0.10% (met). Gain and noise also fail at 85 C with typical transistors at both supplies, and image rejection at 1.08 V and 85 C, cases outside the five corners of the limits file. The three power-up rows run at ss_1p08V_m20C alone. Their typical column, and the codes at the other corners in the design summary, come from `signoff sim signoff/caunif.toml powerup_wait --corner CORNER` on 2026-12-25. The extracted core's Q at the trimmed code at tt is 42.9 (code 64) against 42.7 on the schematic (code 35), from `q` runs before the leaner DAC.

CPU minutes of the run of 2026-12-25, from each run folder's first and last file times (8 cores, each ngspice run on one thread):

| Bench | Runs | CPU minutes |
|---|---|---|
| calibration | 10 | 114 |
| q | 5 | 29 |
| startup | 5 | 28 |
| comparator_offset | 15 | 26 |
| compression | 3 | 23 |
| powerup_wait | 1 | 20 |
| powerup_5us | 1 | 18 |
| im3 | 5 | 18 |
| ac | 20 | 17 |
| gm_codes | 2 | 9 |
| stability | 5 | 5 |
| noise | 5 | 3 |
| power | 1 | 1 |

For `q` and `im3` the times run from the deck's command file to its log, before their post scripts. The whole `.ci/run` took 55 minutes of wall time and 311 CPU-minutes of user time, against CI's budget of 30 minutes and 200 CPU-minutes (41 minutes and 309 CPU-minutes on 2026-12-24, before the power-up rows). The two power-up runs started 34 minutes in and ran alone for the last 18 minutes, so their rows now come first among the project's own rows. The miss is on signoff/pending.

## Design summary

Each gyrator cell is a cascoded NMOS pair in strong inversion (72u/0.75u, gm/Id near 10 at typical) whose cubic term is cancelled by a small cross-coupled auxiliary pair in weak inversion (derivative superposition). The auxiliary tail is shaped so that its current stays nearly constant with temperature, which holds the null from -20 to 85 C, and the cell's own IM3 at 27 mV per tone is -74.5, -73.1 and -72.5 dBc at -20, 27 and 85 C (`cell_im3`, tt). A defined loss, a small copy of the cell's own pair fed from the DAC in the tails' ratio, and a cross-coupled negative-conductance pair on another DAC output set the loaded Q. The delay of the pair and its cascodes is cancelled by a lead from each input into the opposite cascode source, made of a MIM in series with an NMOS gate, so that most of the lead follows the transistors rather than the MIM corner. PMOS loads are split into a fixed part and a trim part driven by a mirror-loaded CMFB amplifier.

The DAC is one current-steering core in sixteen segments of eight codes, typed out by circuits/dac.py. The LSB of each segment grows with the current, so the cell's gm moves by a nearly constant step of 0.41 to 0.55% per code. Each segment has a line node that joins the core once the code reaches the segment, and each bit cell is steered by its own bit between the line nodes of its segment and the next, so cells stay on the core once the code has passed their segment. One core is mirrored to both tails, both negative-conductance pairs and gm_input, and all of it hangs off a constant-gm reference on rppd. While the comparator is enabled, gm_input runs at a quarter of its current so the 200 mVpp pilot does not compress the gyrator cells, and a servo of about 5 kHz holds the DC offset across node X. The comparator has an rppd and MIM lead network, a three-stage auto-zeroed preamplifier with output offset storage after the first and third stages, and a StrongARM latch that fires only on the deciding edge of each trial, strobed by the logic's `sample` output.

The search logic trims the filter once `start` is high and `rst_n` is released. It spends one trial of 32 pilot cycles at code 127, steps down eight codes a trial until the first lead, bisects the bracket, and ends with a one-code walk. It then raises `done` and switches on the half-LSB cell. The code is held until the next reset. It keeps the notch only near the temperature and supply at which the search ran, so the search must be run again whenever either has moved. Tracking is not built. A search takes 8 to 20 us of pilot at the five corners. The DAC's fine reference node is charged by about half a microamp, so it settles long after the bias and the loops that the startup row covers, and `start` must come at least 20 us after the supply reaches its range. With that wait, a search from a 0.1 us supply ramp ends on the code of a search from the settled operating point at all five corners (63, 107, 126, 13 and 12 at tt, ss_1p08V_m20C, ss_1p08V_85C, ff_1p32V_m20C and ff_1p32V_85C). At ss_1p08V_m20C a start 15 us after the ramp still ends on code 107, but a start after 10 or 5 us ends on code 0 with no notch near 36 MHz.

The wait holds for a source whose common mode floats, such as a transformer. A source tied to ground behind coupling capacitors holds their far plates, so both capacitors must charge to the input bias of about 0.6 V through the 20 kOhm bias resistors, from a ladder of 5 uA. We estimate about 2.4 ms for 10 nF per pin, which was not simulated through. With such a source and 10 nF the search at ss_1p08V_m20C still ended on code 127 at waits of 15, 20 and 25 us.

The gyrator core (both cells, the Cg, C1 and C3 unit arrays and their dummy ring) is drawn by layout/gyrator.py, about 0.40 mm2. The benches simulate Magic's extraction of it, in which layout/combine_fingers.py merges identical fingers into one instance with m, and `signoff run signoff/gyrator.toml` checks its DRC, LVS and the resonance of the extracted core alone.

![Gyrator core](doc/gyrator_layout.png)

doc/design_notes.md records how the design got here, doc/design_review.rst the review findings and the run that covers each, and doc/crossings.md the runs at the crossings of the specification's ranges.

## Tools

The project needs these on the machine (CI installs the Python packages itself):

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failure is on signoff/pending |
| ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`) | every bench, and the logic co-simulated through `d_cosim` |
| Icarus Verilog 13 | the search logic's testbench and the `.vvp` that `d_cosim` loads |
| Python 3 with NumPy and pytest | measurements, the calibration and stability benches, and their tests |
| KLayout with its Python module (`$PYTHON_EXE`) | the gyrator core's layout script and its picture |
| Magic and Netgen | the extraction and LVS that `signoff` runs on the drawn core |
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

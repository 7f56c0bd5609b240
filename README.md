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

RESULTS_TABLE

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
| `rtl/` | the search logic and its wrapper for `d_cosim` |
| `benches/` | ngspice decks, the shared bench fixture and trim search, and the logic bench script |
| `caunif/` | Python: the calibration and stability benches, and the measurements they and the decks use |
| `tests/` | pytest tests of the measurements, and the logic's Icarus testbench |
| `signoff/` | `caunif.toml`, the locked limits it includes, and `pending`, the open items |
| `doc/` | the design review table and the design notes |

# Design notes

Each entry is a failure we met while designing, with its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner, on the schematic.

## Gyrator cell common mode stuck near 0.98 V

The first gm_cell had fixed PMOS loads sized for 7/8 of the tail current and a small CMFB trim device. At typical the outputs sat at 0.98 V against a 0.69 V reference, with the CMFB pair fully steered. The tails delivered less than their 1:4 ratio because their drains sit at 0.19 V while the mirror diode sits near 0.5 V, so the fixed loads alone supplied more than the tails sank. We cut the fixed loads to about 2/3 of the tail and made the trim devices four times wider, which brings the outputs to within 50 mV of the reference at tt, ss_1p08V_m20C and ff_1p32V_85C.

## Reference ladder out of headroom at 1.08 V

The cascode and common-mode reference ladder was first fed directly by the 10 uA from the bias block. Its top sat at 0.94 V at typical and would leave about 0.1 V for the bias block's PMOS at 1.08 V and -20 C. The cells now turn the bias current round with an NMOS and PMOS mirror of their own, so the PMOS feeding the ladder can work up to about 0.15 V below the supply.

## Loaded Q too low and rising with the code

With the DAC's negative-conductance output mirrored straight into the cross-coupled pair, the `q` bench at typical gave Q from 28 at code 0 to 37.7 at code 127. The gyrator alone had shown Q near 48, and the loss that C3 couples in from node X (R_X) pulled it down. The rise with code follows gm itself, because the node losses stay almost constant while gm grows by 50% over the range. A tail made of a fixed current less 0.135 of the DAC's `ineg` output held Q at 45 to 46 over the codes at that time. Once the DAC span was widened and the common-mode fixes below were in, the same tail gave Q from 50 down to 24, because the node losses grow faster with current than gm does over the wider range. The tail now copies `ineg` 1:1, which gives Q of 47.7, 40.7 and 34.2 at codes 0, 63 and 126 at tt (`q` bench on three codes). Flattening it further needs a tail that grows faster than the DAC current, which is still open.

## Trim search in .ac stopped after one bisection

The first `ac` bench ended its search at code 47, the first leading coarse trial, with 15.6 dB of rejection. The control vectors of the bisection were first made after an analysis, so they belonged to that analysis's plot and were gone once the next `ac` made a new one. Every vector of the search is now made before the first analysis, and the search then ends at the code with the best rejection.

## DAC span too narrow for the corners

With the first DAC (a base of 108 units, 2.17:1 in current) the `gm_codes` bench gave the cell's gm from -23.4% to +17.5% of its code-64 value at typical, because the degenerated pair's gm goes as about I^0.58 rather than I^0.65. The constant-gm bias holds gm to 1/R of the rppd resistor, but R and the MIM capacitors both move by about 10% at the corners, so the pole moved from 39.9 MHz at tt to 30.9 MHz at ss_1p08V_m20C and 52.5 MHz at ff_1p32V_85C at code 63. ss_1p08V_m20C needed more gm than code 127 gave. The base is now 64 units (2.98:1) and the reference diode was scaled so the corners land inside the range. The price is a largest gm step of 0.93% at code 0, so the half-LSB cell leaves up to about 0.47% of notch error at the bottom codes, where the fast corners land.

## Common-mode oscillation of the gyrator

The first calibration transient at typical ended at code 95 with the notch at 43 MHz. A transient at a fixed code with the pilot showed nodes T and Y swinging in antiphase between 0.4 and 1.1 V at about 70 MHz while the operating point was quiet, and the outputs collapsed to the ground rail every few cycles. Three causes were found and fixed in turn:

- The cascode gates coupled the outputs into the unbypassed reference ladder, whose `vref` feeds the CMFB amplifier, so a loop closed through the reference. `vcasc` and `vref` are now bypassed by MIM capacitors (2 pF and 1 pF).
- The CMFB loop of a single cell had 17 degrees of margin, since both of its poles, at the outputs and at the trim mirror, sit near 30 to 50 MHz. A 100 fF feed-forward capacitor across each sense resistor adds a zero near crossover and gives 49 degrees.
- Each cell turns a common-mode step at its inputs into an inverted step at its outputs, through the tails' output conductance at 0.2 V and the source-node capacitance, and the two cells in a ring then have a loop gain near one around 70 MHz. The node levels were raised by 0.1 V for the tails' headroom, and each gyrator node has four grounded MIM units (1.2 pF) as common-mode load.

A CMFB whose trim current did not follow the code also left the outputs 90 mV off their reference at code 0 and X 200 mV low at code 127. The CMFB amplifiers' tails are now mirrored from the DAC, so the trim sits mid-range at every code.

The `stability` bench had shown 149 and 164 degrees for the cells' loops before these fixes, where a bench of one cell alone gave 17 degrees; after them it shows 55 and 59 degrees at typical. Its probe at one sense amplifier does not cut the ring through both cells, so that loop has no margin figure yet and is on the pending list. Transients at codes 127 and in the calibration show it settled.

## The pilot compresses the gyrator during the search

With the common mode fixed, the calibration at typical still ended at code 0. A transient at a fixed code of 31, seven codes under the target of the .ac search, gave the output 77 degrees behind the pilot with a gain of 1.25, where .ac gives 62 degrees ahead with a gain of 0.31. The 200 mVpp pilot swings the gyrator nodes far enough that the cells, which run near weak inversion, lose several percent of gm, so the pole falls under the pilot and the trial reads as lagging. gm_input now has a second diode on its DAC input that a `cal` pin (the comparator enable) switches in, taking three quarters of the current, so tails and loads drop to a quarter and Gm_in to about 0.44 while the search runs. The same transient then leads by 63 degrees, and the calibration at typical ends at the code of the .ac search.

## Notch locked 0.69% low

The first calibration that converged at typical ended at code 38 with the notch at 35.75 MHz (-0.69%), the same code as the .ac search. The comparator's preamplifier lags by about 33 degrees at 36 MHz and its CR network led by only 12 degrees, so the comparator path still lagged where the output crosses zero phase, and the search locked about 1.5 codes low. The lead resistors are now 4 kOhm, which gives about 51 degrees of lead. The calibration at typical then ended at code 39 with the notch at 35.94 MHz (-0.18%). The lead is fixed, and the preamplifier's lag moves with the corner, so the notch still misses at ss_1p08V_85C (-1.25%) and ff_1p32V_m20C (+0.95%).

## Coarse trials of 16 codes still compressed

After the DAC was re-centred, the calibration at typical ended at code 0 again, and so did three of its five mismatch samples. The target had moved to code 46, so the coarse trials were 47 (lagging, correctly) and then 31, fifteen codes below the target, where even the quarter-current gm_input leaves the gyrator compressed enough to lag. The search now steps down by 8 codes, so the first leading trial is at most eight codes under the target. The calibration at typical then ends at code 46 with 37.3 dB and the notch at -0.39%, and all five mismatch samples land within -0.45% and +0.22%. The longest search takes 22 decisions (19.6 us), so the transient now runs to 24 us.

## Trim search broken by a node name in the IM3 bench

The first `im3` runs reported a trim code of -0.5. The bench named a node `mid`, and in the .ac plots the vector v(mid) shadowed the bisection's own `mid`. The node is now `tone`.

## R_X of gm_input at 40 kOhm

The plan needs R_X of 150 kOhm or more, so that the loss coupled through C3 stays near 2.7e-3 of 1/Q. An .ac run of the first-cut gm_input alone at tt, fed by 6 uA and 5 uA bias currents, gave 40 kOhm across X at 36 MHz. The input pair at L = 0.13 um had an output conductance of 28 uS per device at 32 uA, and its degeneration raised that resistance only by 1.2. We added NMOS cascodes biased 0.2 V above the input level from the ladder and moved the pair to L = 1 um, which gave 96 kOhm. The rest was the PMOS loads, which at 8/4 um ran with 0.57 V of overdrive and sat in triode with 0.49 V across them. At 48/2 um they keep 0.2 V of overdrive and stay saturated down to 1.08 V. With 1 MOhm common-mode sense resistors and a long servo pair, the same run gives 182 kOhm at 36 MHz.

## Offset at X held by a servo

C3 blocks DC, so the differential level at X is set by R_X alone, and the first cut showed -91 to +106 mV over ten mismatch samples. gm_input now has a differential servo: 2 MOhm rhigh resistors from each side of X into 8 pF of floating MIM (5 kHz), and a weak-inversion pair at 9 uA per side that pulls the high side down. Its loop has 23 dB of DC gain and crosses near 40 kHz with 85 degrees of margin (`stability` at tt, loop `offset_servo`). With the first servo the `ac` bench gave -8.5 to +9.8 mV over its ten samples at tt, because the residual is the input pair's own offset times Gm_in over the servo's gm. Four times the pair's area (32/1 um) brought it to -5.7 to +6.8 mV.

## Start-up bench too slow for CI

The first whole-filter start-up bench ran two supply ramps for 10 us each with gear integration, reltol 1e-4 and 1 ns steps, and had not finished after 17 CPU minutes at tt. Each run now lasts 5.5 us past the point where the supply reaches 90 %, so a loop that never settles still reads above the 5 us limit, and it runs with KLU, default tolerances and 2 ns steps. Both ramps take 4.8 CPU minutes at tt. The code and control pins were also driven at the full supply while the supply itself ramped from zero. They now follow the supply through voltage-controlled sources in the bench.

## Q bench ruled by its operating points

The `q` bench stepped the code with `alterparam` and `reset`, and each of the 128 codes then spent about 5 s of its 5.5 s in the operating point, which always fell back to gmin stepping. A full run at tt took about 11 CPU minutes, and the 734-point sweep made almost no difference. The code pins are now set by altering the gains of their drivers, which needs no reset, and `.options noopiter` starts each operating point with gmin stepping. Four codes then take 12 s instead of 24 s, with the same impedance to every printed digit. The same change in the trim search of `ac`, `noise`, `im3`, `power` and `compression` roughly halves each search.

## Q from the half-power width jumped between codes

With 734 points from 20 to 75 MHz, the half-power width of the impedance at T gave Q of 73.1 at code 0 and 61.1 at code 1 on the extracted core at tt, because the width was read off a coarse grid and the response is lopsided, with the loss through C3 growing with frequency. Q is now taken from the admittance at resonance, as w0 (dB/dw) / 2G, with G and the slope fitted through the three points around the zero of the susceptance. It gives 53.6 and 53.5 for the same codes from a sweep of 1 MHz steps, and the tests hold it to 1% on resonators of known Q, with and without a loss that grows with frequency.

## Array feeds of the drawn core far above 0.1 Ohm

Each ohm in series with C1 or Cg adds 2.5e-3 to 1/Q, and the capacitance-only extraction cannot see it, so the layout script prints the resistance from the cell to the farthest unit of every array. The first drawing fed each array from the side of the matrix by 10 um TopMetal1 trunks and TopMetal2 lines between the rows, and printed 0.42 to 0.77 Ohm per side against a rule of 0.1 Ohm. These are three attempts at it:

- The worst unit of each array split into 0.05 to 0.19 Ohm of Metal4 and Metal5 stub, 0.18 to 0.38 Ohm of trunk and 0.13 to 0.56 Ohm of line, so each part alone reaches the budget.
- Trunks of 20 and 28 um took the worst figure only from 0.77 to 0.66 and 0.69 Ohm, because the stubs grow with the wider trunk field and the lines stay as they are. The 10 um trunks were kept.
- The printed figure left out the vias. Counted with the kit's via resistances, the same drawing gives 0.80 to 1.45 Ohm, mostly from the single column of Via3 on each cell's 0.26 um Metal3 port (about 0.27 Ohm for a 16 um stub) and the single TopVia2 column on each bottom-plate strip (up to 0.55 Ohm). A unit pitch of 21.2 um, which gives each strip two TopVia2 columns, and 28 um stubs bring it to 0.60 to 1.15 Ohm. Stubs of 40 um break the kit's 30 um slit width on Metal4 and Metal5.

A row-bus matrix of stacked top metals was worked out on paper and does not reach the rule either. The cell's port would need about 430 um of Metal3 column for 0.01 Ohm of Via3, buses on both top metals cannot cross once each port lands once per side, and a 15-unit array cannot be centred on an even number of rows. The rule needs a new floorplan of the core, with wide port plates above the cells and half-rows fed from each side, and it stays a listed miss. With the arrays resized for the drawn wiring (below) the layout script prints 0.74 to 1.14 Ohm per side.

## DAC span against the corners

The `gm_codes` bench prints the code at which the cell's gm equals the typical code-64 gm scaled by the corner's MIM capacitance (the bias already moves gm with R, so R is not counted again). With a DAC in four segments it gave 64 at tt, 156 at ss_1p08V_m20C, 341 at ss_1p08V_85C, 4.7 at ff_1p32V_m20C and 19 at ff_1p32V_85C, and 47 and 111 at the crossings ss_bcs_1p08V_m20C and ff_wcs_1p32V_85C. At the same tail current the first second-cut cell's gm was 18% below typical at ss_1p08V_85C and 16% above it at ff_1p32V_m20C, because its input pair ran with only 0.13 to 0.19 V across it and followed mobility and supply. At ss_1p08V_85C it also compressed, so gm rose only 13% from code 64 to 127 for 1.8 times the current. No 128-code DAC with steps of 0.55% or less covers a need of 0.78 to 1.39 times the code-64 gm with 8 codes to spare, so the fix belongs in the cell.

## Strong-inversion copy in the bias did not help

We tried feeding the DAC reference from a second constant-gm core built at the channel length and current density of the cell's input pair. Its own gm times R held within 5% over the corners, but the tail current at code 64 came out within a few percent of the old core's (20.7 against 20.6 uA at ss_1p08V_m20C, 27.0 against 28.9 uA at ss_1p08V_85C). The cell's gm did not follow, because its pair worked near the triode edge and the diode copy does not. The old bias was kept.

## Segment ratio switched at the DAC reference

A DAC in four segments of 4/3 had its top two bits set how many reference fingers share iref (128, 96, 72 and 54). `gm_codes` at tt gave -22.6% to +19.5% with a largest step of 0.506%. Node n carries about 40 pF of unit-cell gates driven by a 2.5 uA diode, and a transient from code 63 to 64 at tt dipped the tail by 25% and had not settled after 2 us, against a wait of 0.89 us per decision. Switching at the PMOS core-mirror input kept n still but still dipped 9% and stood 0.2% off at 0.9 us. The binary DAC was put back, and the segmented DAC below keeps the reference fixed.

## DAC unit cells at 1u/10u

With 1u/10u unit cells one of five mismatch samples of `gm_codes` at tt gave a largest step of 0.574% at code 63. The cells carry about 35 nA in moderate inversion with about 4% current mismatch each. At 1u/20u the five samples stayed between 0.469% and 0.530%, and the binary DAC took these cells.

## Comparator residual offset comes from the latch

`comparator_offset` gave -1.18 to +0.30 mV at tt over five samples, -0.78 to +0.24 mV at ss_1p08V_m20C and -1.17 to +0.34 mV at ss_1p08V_85C, against 0.12 mV. In the worst sample the error stored on the hold nodes was only 0.04 mV, and the latch needed about 3.7 mV at its inputs to balance. From the pins to the latch the gain at 36 MHz is only about 3, because the lead network passes about 0.27 and the preamplifier gives 14. The output storage covers the preamplifier but not the latch.

## Offset bench run time

Each `comparator_offset` sample took 170 CPU-s at tt, a small-signal transient at 20 ps steps followed by eight trials at 50 ps. Steps of 0.1 ns in the small-signal part leave its phases unchanged to four digits. Trials at 0.4 ns moved tt sample 1 by three bisection steps (-0.347 against -0.296 mV), and at 0.1 ns by one step (-0.313 mV), so the bench now runs 0.1 ns steps with KLU, about 85 CPU-s per sample.

## Comparator offset set by the latch

With two preamplifier stages ahead of the offset storage, the gain from the pins to the latch was only about 3.8 at 36 MHz, so the latch's own offset came straight through. A latch bench of our own gave about 1.4 mV sigma at the latch, 0.9 mV of it from the input pair and the rest from the cross-coupled pairs and the reset switches. A third stage with its own output storage now drives the latch gates, and the track and hold is gone. The second storage opens half a cycle after the first one, so it takes up the first one's switch charge. The gain to the latch is now 8.85 at tt, and `comparator_offset` gives -0.25 to +0.37 mV at tt and -0.39 to +0.85 mV at ss_1p08V_85C over five samples, still outside 0.12 mV. The comparator draws 84 to 90 uA while enabled at tt, against 64 to 68 uA before.

## The third stage turned off in the .ac trim search

The third stage's gates sit on the first storage capacitors, whose switches are open in `comparator_path` and in the .ac search. At the operating point the gates drifted to 0.81 V on leakage and the stage's tail collapsed. A 1 MOhm rhigh resistor from each gate to vref now sets the level. The stored offset sits across the capacitor with the gate on vref, so the resistor does not discharge it, and the 0.4 MHz high-pass adds under 1 degree at 36 MHz.

## Latch offset bench read too early

Our first latch bench read the decision 3 ns after the edge. It showed a systematic -0.7 mV and a large memory of earlier decisions, because near the trip point the latch takes longer than that to resolve. Read just before the falling edge, as the search does, the systematic part was gone.

## Lead cannot follow a third stage's lag

The third stage and its load add about 16 degrees of lag at tt, and the three stages' lag spans 8.8 degrees over the corners (`comparator_path`, 35.3 degrees at ff_1p32V_85C to 44.2 at ss_1p08V_m20C). An rppd and MIM lead that grows that fast must keep its zero near 36 MHz, and then it passes only 0.13 to 0.2. The retuned lead gives a path phase of 10.5 to 15.4 degrees over the five corners, with a gain from pins to latch of 7.1 to 9.7. More gain in the stages costs more lead than it gains, and the 0.12 mV row would need about three times the gain, so the latch offset has to be stored or trimmed as well (for example a trim that each decision during auto-zero steps on the second storage), or the fine search repeated with the inputs and sign swapped.

## Gyrator cell's common-mode loop read as positive feedback

The first second-cut cell used a diode-loaded CMFB amplifier. With one cell's CMFB opened, that cell turned an input common-mode step into an output step about 33 times larger through the tail's output conductance, and the other cell, with its loop closed, passed 0.17 of it back, so the `stability` bench measured a loop gain of -37.6 for gm_cell_a at tt. In a one-cell bench the loop had 44 degrees of margin, and the common-mode transfer peaked at 2.3 near 20 MHz. The amplifier now has a mirror load, which brings its DC loop gain to about 80 dB, each output couples onto the trim gates through 3 pF of MIM, and each gyrator node has six grounded units of common-mode load. `stability` gives 84.6 to 86.3 degrees for both cells and a ring margin of 14.1 to 18.6 dB over the five corners (schematic).

## Gyrator cell out of headroom at 1.08 V

With the nodes at 0.71 V, the operating point at tt put the main pair (0.18 V across it against a 0.19 V saturation voltage) and the auxiliary pair (0.05 V) in triode, and at ss_1p08V_85C the PMOS cascode had 0.14 V across it against 0.20 V. The node level is now 0.57 V, the main pair is 0.75 um long, which lowers its Vgs by about 35 mV, the tail and PMOS devices are wider, and the NMOS cascode gate sits a diode's Vgs above the tail node. The pair keeps 15 to 50 mV above saturation at all five corners, and at ss_1p08V_85C the load keeps 0.15 V of margin and its cascode 8 mV.

## Excess phase of the cell

The cell's transconductance lags by 74 ps (9.3 mrad at 20 MHz in a one-cell bench at tt), about -37e-3 of 1/Q for both cells at 40 MHz, from the main pair's channel charge and the cascodes. A 0.5 pF MIM capacitor from each input to the opposite cascode source adds a leading current and brings the lag to zero at tt. The leftover phase follows how far the MIM and the transistor capacitances move apart, +3.7 mrad per cell at ss_1p08V_85C (code 126) and -3.8 mrad at ff_1p32V_m20C (code 0) at 40 MHz. A booster on the NMOS cascode halved the output conductance (8.7 against 16.4 uS differential at tt) but added about 100 ps of delay, so it was not used.

## Q spread over the corners

The Q split at the code nearest 40 MHz, in parts of 1/Q (1e-3), with each node's terms from a one-cell bench and the excess phase per cell. A positive excess phase is a lead and adds loss. The remainder against `q` is R_X through C3, the cells' input conductance and the split's own error. This is the cell with the lead through gate oxide described below. At both slow corners the DAC runs out before the resonance reaches 40 MHz (35.6 MHz at ss_1p08V_85C, 38.1 MHz at ss_1p08V_m20C), so those rows are read at code 127.

| Corner (code) | Defined loss | Output conductance | Negative pair | Excess phase per cell | Remainder | Q |
|---|---|---|---|---|---|---|
| tt (61) | 12.1 | 6.4 | -5.8 | +0.1 | -1.6 | 41.6 |
| ss_1p08V_m20C (127) | 12.3 | 5.4 | -6.2 | +0.9 | -0.8 | 41.3 |
| ss_1p08V_85C (127) | 13.4 | 10.4 | -6.1 | +1.6 | -0.5 | 26.3 |
| ff_1p32V_m20C (2) | 11.3 | 4.9 | -5.6 | -2.0 | -2.0 | 65.2 |
| ff_1p32V_85C (3) | 11.6 | 9.5 | -5.3 | -1.9 | -2.9 | 39.8 |

The second cut, our first try at the spread, gave 44.8 at tt, 24.6 at ss_1p08V_85C and 100 at ff_1p32V_m20C, with an excess phase of +3.7 and -3.8 mrad per cell at the two extremes. The output conductance is still twice the budget of 6e-3 for both nodes at tt. It comes from the NMOS side, where the cascode's gm/gds is only 13 and the main pair sits close to saturation. The negative pair cancels a third of the gross loss. Over all codes `q` gives 40.2 to 43.4 at tt, 41.2 to 46.1 at ss_1p08V_m20C, 26.3 to 29.2 at ss_1p08V_85C, 62.0 to 65.3 at ff_1p32V_m20C and 39.8 to 40.6 at ff_1p32V_85C (schematic).

## Q spread not moved by the sizes around the cascode

Our second try at the spread changed sizes only. A one-cell split bench, kept outside the repository, feeds the cell from the bias and the DAC and takes its Y-parameters at 40 MHz at each corner's code, with 0 V probes on the loss, negative and sense branches. Each node's term is its conductance over the cell's gm. It matches the split above to 0.1e-3 and takes a few seconds a corner, so we could sweep. Every change had its lead re-sized for no excess phase at tt.

Cascodes of 192 to 384 um at 0.3 um, 288 um at 0.4 and 0.5 um, and 12 to 24 uA into XMQ all left the split's sum spanning at least 29e-3 of 1/Q over the five corners, where the second cut spans 31e-3 (11e-3 to 42e-3). A longer cascode took up to 1.2e-3 off the output conductance at tt, but it lagged more, and the larger lead then spread further (-5.0 to +5.8 mrad per cell at 384/0.5 um). With 20 uA into XMQ the pair got 25 mV more, and the output conductance at ss_1p08V_85C fell by 0.8e-3, but the auxiliary pair's null moved and `cell_im3` read -69.7 dBc at 85 C. No size was kept.

The same bench showed where the excess phase comes from. Without the lead capacitors the cell lags by 17.2 to 21.3 mrad over the five corners, and the lag times gm stays within 4%. Run with the typical MIM model at the slow and fast corners, the excess phase fell to about half (+2.1 against +4.2 mrad at ss_1p08V_85C, -2.0 against -3.8 mrad at ff_1p32V_m20C). So half of the spread is the MIM corner, which moves 10% while the gate oxide moves 4% the other way. The other half follows the cascodes, whose gm goes with the current over the thermal voltage while the calibration holds the pair's gm.

## Lead through gate oxide

In our third try most of the lead coupling is gate oxide. Each input reaches the opposite cascode source through a 2 pF MIM in series with the gate of a 31.2/2 um NMOS. Its source and drain sit on the cascode source, and its gate is held at vdd through a 200 um rhigh, so it stays in strong inversion at every corner (0.7 to 1 V of Vgs). The gate sets about three quarters of the series capacitance, so the lead now follows the transistors. The excess phase per cell spans -2.0 to +1.6 mrad over the five corners instead of -3.8 to +4.2 mrad. Biasing the gate from vcasc or from the load mirror's gate made the spread worse, because the gate's capacitance then follows the current or collapses at the slow corners. A short gate (0.15 um) needed 434 um of width for the same lead and spread no less. The drawn cell grows by 36 um in height for the two larger MIMs. The layout script first stopped because the new m1 and m2 columns, appended at the right of the channel, pushed the vcm column out from under its capacitor, so they now sit with the ordered columns.

We also moved the defined loss near the pair's density (1.21/0.75 um on 0.32 unit), which trims its rise at ss_1p08V_85C from 1.4e-3 to 1.3e-3, and set it 0.75e-3 per node higher than in the second cut to center the corners. Before that step `q` gave 44.4 at tt, 27.4 at ss_1p08V_85C and 71.9 at ff_1p32V_m20C. The cell draws 1.172 mA at tt, and `cell_im3` gives -73.1, -74.5 and -72.5 dBc at 27, -20 and 85 C, as before (schematic). `power` reads 3.24 mW at tt. `ac` at tt trims to code 59 with the pole at 39.97 MHz when the zero is on 36 MHz. The gate node's 1.5 us time constant leaves start-up as it was (`startup` at tt, 0.30 and 1.37 us), and `stability` gives 63.6 to 90.2 degrees and a ring margin of 14.1 to 18.6 dB at tt, ss_1p08V_85C and ff_1p32V_m20C.

The table above shows what is left. Q at the calibrated code is inside 38 to 55 at tt, ss_1p08V_m20C and ff_1p32V_85C, and misses at ss_1p08V_85C (26.3, at the end of the DAC) and ff_1p32V_m20C (65.2). Over every code ss_1p08V_85C still misses 35 to 70. Most of what remains is the output conductance at 85 C (9.5e-3 and 10.4e-3 against 6.4e-3 at tt). The pair and the NMOS cascode share the pair's Vgs, which is only 0.38 V at ff_1p32V_85C and leaves both within 11 mV of saturation there. At ss_1p08V_85C the pair keeps 28 mV, the cascode 82 mV with a gm/gds of 12, and the PMOS cascode 16 mV. The rest is the cascodes' share of the excess phase. Closing the window needs the NMOS stack out of the pair's Vgs or a cascode well above saturation at 85 C, which the stack at 1.08 V does not leave room for.

## Q bench lost one code's operating point

With a 400 um rhigh on each lead gate, `q` at tt failed the operating point at code 100 (gmin and source stepping both failed, and the transient start hit a singular matrix in the DAC), so the row was not measured. The failure follows the solver's path from the code before, because the same deck started at code 80 or 98 ran clean. Resistors of 200 and 800 um both ran all 128 codes, and the cell uses 200 um, the length of its common-mode sense resistors. All five corners then ran every code.

## Auxiliary pair's null drifts with temperature

With the auxiliary tail a fixed 1.5 units of the DAC's current, `cell_im3` at tt gave -63.1, -83.1 and -65.9 dBc at -20, 27 and 85 C at 1.089 mA. The main pair's cubic term falls with temperature as its overdrive rises, while the auxiliary pair's falls less, because its current follows the DAC, which rises by about 65% from -20 to 85 C. The current of a 0.13 um device in weak inversion, mirrored off the tail gate, is now taken back out of a 3.5-unit auxiliary tail, which holds the auxiliary current nearly constant with temperature and still lets it follow the code. `cell_im3` at tt then gives -74.7, -73.0 and -72.4 dBc at 1.173 mA. The short device moves with process, though, and at ff_1p32V_85C it leaves only 8 uA in each auxiliary device against 23 uA at tt. A DC-sweep estimate of the cell's own IM3 gives -61.6 dBc at ss_1p08V_85C and -64 dBc at both ff corners, where the plain main pair gives -49, -53 and -58 dBc.

## Wide single-finger devices in the PSP model

A 30 um PMOS drawn as one finger carried 0.7 uA where a 24 um device in five fingers carried 11 uA at the same Vsg, which skewed the cascode bias. Every device of the cell is now split into fingers of 5 um or less.

## Start-up bench held gm_input's CMFB to its reference

With the second-cut cell the `startup` bench at tt first stopped on a logic buffer's inner node (timestep too small at 5.3 us), and with gear steps it then read 5.5 us, never settled. Both gyrator cells settled within 2 mV of their reference by 0.5 us. The band that failed was gm_input's: its CMFB leaves X 34 mV above its reference in normal mode and 56 mV above it in the calibration mode, from the amplifier's finite gain, against a band of 30 mV around the reference. The bench now judges each CMFB against its own final error and reads 99 us when a loop ends more than 100 mV off its reference, which is how the second stable state with X at the supply shows. At tt it then gives 0.30 and 1.37 us for the two ramps (schematic, 3.5 CPU minutes).

## Wiring of the drawn core three times the estimate

The schematic carried 400 fF from each cell output to ground, which is 200 fF across T and across Y, and 200 fF from T to X. Those loads are gone from circuits/gm_cell.sp and circuits/gyrator.sp now that every bench simulates the extracted core. The extraction of the first complete drawing gives far more across the nodes:

| Node | Across the pair | To ground, each side | Other |
|---|---|---|---|
| T | 337 fF | 430 fF | 126 to 161 fF to the other cell's load cascode sources |
| Y | 283 fF | 380 fF | the same on the first cell |
| X | 68 fF | 190 to 210 fF | 173 fF from tp to xp, 54 fF from tp to xn |

Taken differentially that is about 0.65 pF on T and 0.54 pF on Y. The ground part matches the estimate, so the common-mode load stays at six units. The extra capacitance across T lowers C3/C1, and the load at X pulls the pole down further. With the old arrays `ac` at tt trimmed to code 77 on the extracted core against 50 on the schematic without wire loads, and the pole, scaled to a notch on 36 MHz, sat at 39.19 MHz against 39.88 MHz. The gain at 40 MHz fell to 2.1 dB and the image rejection to 31.2 dB.

The arrays are resized in circuits/gyrator.py for the drawn wiring: C3 has 16 units per side instead of 13, Cg has 13 instead of 17, and C1 stays at 16. `ac` at tt on the extracted core then gives code 60, the pole at 39.93 MHz for a notch on 36 MHz, 37.4 dB of rejection and 6.7 dB of gain. Cg at 14 units would put the code near 66. The schematic now lacks the wiring, so `ac --schematic` at tt trims to code 35 with the pole at 40.75 MHz, 35.2 dB and 3.0 dB. Schematic runs of the core no longer stand for the drawn one.

At the extremes the extracted core keeps the old arrays' spread. `ac` at ff_1p32V_m20C trims to code 2 with 45.6 dB and 8.8 dB. At ss_1p08V_85C even code 127 leaves the pole under 36 MHz, so the pilot never falls between notch and pole, every trial reads as lagging and the search ends at code 0 with -1.4 dB. The schematic there ends at code 127 with the notch at 35 MHz and 20.9 dB. Both follow from the cell's gm at that corner, which the DAC span does not cover (see the DAC span against the corners above).

## Extracted Q raised by the cascode-source wiring

On the first complete drawing the extracted core's Q at tt was about a quarter higher than the schematic's. We ran the `gyrator_core` deck at tt on the extracted netlist with groups of its wiring capacitors taken out:

| Netlist | f0 | Q |
|---|---|---|
| schematic | 37.52 MHz | 47.4 |
| extracted | 34.56 MHz | 59.6 |
| extracted, no wiring capacitance | 37.45 MHz | 49.8 |
| extracted, without the wiring on the cascode sources d1, d2 and vcasc | 34.57 MHz | 52.1 |
| extracted, without the 45 fF from each cascode source to ground | 34.56 MHz | 54.5 |

The wiring on T and Y moves f0 but hardly Q. The wiring on the cascode sources delays the pair's current, and the delay shows as negative loss, which the phase-lead capacitors XCL1 and XCL2 were not sized for. Most of it came from the M2 tracks of d1 and d2, which ran next to the vss track at minimum spacing in the three rows that carry them. An empty track on each side of the supply track halves that capacitance to 23 to 25 fF, and Q fell to 57.2. The rest is taken out by a stack of Metal3 and Metal5 on each input around Metal4 on the opposite cascode source, drawn beside the main and the auxiliary pairs' rows. Each stack of 450 um2 adds 57 to 60 fF to the MIM's 0.5 pF of lead, and the extracted core then gives Q of 48.5. With the resized arrays `gyrator_core` at tt gives 48.2 extracted and 47.0 on the schematic. Over all codes `q` at tt gives 44.5 to 51.5 on the extracted core and 43.9 to 47.6 on the schematic, at most 8.1% apart at the same code (code 0). At the trimmed codes, where T resonates near 40 MHz, it gives 47.4 extracted (code 60) and 46.4 on the schematic (code 35).

The two stacks sit in rows of different height, so their extracted values differ by 2.6 fF. The cells' two halves also differ in their wiring. The minus output couples 161 fF into its load cascode source against 126 fF on the plus side, because the drain and source strips of the devices on the far tracks run side by side for longer. That leaves tp and yn 50 to 65 fF heavier than tn and yp, under 1% of the node. It converts a little common mode into the difference, and we have left it as it is.

## q bench out of memory on the extracted core

The first `q` run at tt on the extracted core was killed by the kernel after 105 codes and 27 minutes, with ngspice at 19.6 GB. The deck kept every node of the 3,575 extracted transistors for each of its 128 analyses. It now saves only tp and tn, stays near 0.3 GB and takes 23 minutes at tt. Up to code 105 the killed run had given Q from 64.0 at code 0 to 55.3, against 43.3 to 47.0 on the schematic.

## Extracted core simulated finger by finger

Magic extracts each finger of the drawn core as its own device, about 3,400 PSP instances against about a hundred in the schematic, and the `ac` bench at tt took 3 min 58 s of CPU on the extracted core against 22 s on the schematic. The calibration transient would have grown in proportion. Fingers with the same nets and geometry are exact copies, so layout/combine_fingers.py writes the extraction again with each such group as one instance with m, and the benches simulate that. Dummies with every terminal on one net are dropped, and every capacitance is kept. On the same extraction at tt and a fixed code of 77, the combined netlist gave the same g40 (1.2736), image rejection (31.16 dB) and pole (39.10 MHz) as the finger-by-finger one in 18 s. Summing the fingers into one device with ng instead moved g40 by 5% and the pole by 0.2%. We did not trace which of the PSP model's finger terms does this, so we use m, which gave identical figures. The kit's mismatch model scales its threshold and mobility terms with m.

## Segmented DAC out of range at ss_1p08V_85C

The first segmented DAC had eight segments of 16 codes, each with its own binary cells and an LSB about 15% above the one below. With the second-cut cell, `ac` trimmed to code 58 at tt, 109 at ss_1p08V_m20C and 4 at both fast corners, and ran out of codes at ss_1p08V_85C (127, with 23.2 dB of rejection). `gm_codes` gave steps of 0.318% to 0.485% at tt and up to 0.513% at ff_1p32V_m20C (schematic). Two things cost span. Within a 16-code segment the LSB is fixed while the current grows by about 15%, so the last step of a segment is about 15% smaller than the first, and the first one is what the 0.55% row limits. The fast corners also step 4% to 9% larger than tt, while ss_1p08V_85C compresses at the top codes and needs the most current. We moved to sixteen segments of eight codes, so the steps within a segment fall by about 7% only, and sized every LSB for a step of at most 0.545% at tt, at both fast corners and at ss_1p08V_m20C.

## Carry steps short in the first segmented DAC

In that DAC the larger bits mixed unit cells, mirrored from node n, with eighth cells from the fine reference at nq, and bits 2 and 3 were trimmed one cell below binary. `gm_codes` at tt showed the carries (codes 3 to 4, 7 to 8 and 11 to 12 of each segment) at 0.33% to 0.40% against 0.40% to 0.48% for the other steps. Part of it was the trim, and part a ratio error of about 1% between the two references, which only the carries see. Every switched cell is now a sixteenth cell off nq with exact binary weights, and only the fixed base uses unit cells.

## DAC span against the fast and slow hot corners

The cell's gm exponent changes more over the corners than one DAC can follow. At ff_1p32V_85C the steps run from 0.55% at code 0 down to 0.35% at the top, at ff_1p32V_m20C and ss_1p08V_m20C they stay between 0.43% and 0.55% and peak in the upper half, and ss_1p08V_85C needs the most current of all. We sized the sixteen-segment DAC three times:

| LSBs sized for | ff_1p32V_85C code | ss_1p08V_85C code | Largest step |
|---|---|---|---|
| ff_1p32V_m20C | 8 | 119 | 0.619% at code 0, ff_1p32V_85C |
| tt and both fast corners | 7 | 120 | 0.554% at code 95, ss_1p08V_m20C |
| tt, both fast corners and ss_1p08V_m20C | 6 | 121 | see the README |

Codes are from `ac`, steps from `gm_codes` (schematic). Once every LSB is held to 0.545% at each of those corners, the range falls about four codes short of the 8 spare codes at both ends together, and the base splits the shortfall between the two ends. More span needs a cell whose gm follows the current with an exponent that moves less over the corners.

## gm_codes bench time

With a reset after every code the bench took 7.6 CPU minutes on the first segmented DAC. Driving the code pins through source gains that `alter` sets, as the trim search does, brought it to 4.6 minutes. With the sixteen-segment DAC it takes 5.2 to 8.9 CPU minutes per corner (6.7 at tt). Every `ac` in ngspice computes its operating point afresh from the junction guesses, not from the last solution. Plain Newton diverges on this circuit, so each code runs dynamic gmin stepping of about 700 iterations, and each iteration costs in proportion to the PSP devices in the bench, about 760 with this DAC against 165 with the binary one. KLU, a gmin factor of 100, bypass, gshunt and a DC sweep of the code through behavioural pins did not cut the iterations. Nodesets of every node for the code at hand bring an operating point down to 15 to 30 iterations, but nodesets change only through `alterparam` and `reset`, which cost about 1.1 s per code. The bench stays above the 1.5 CPU minutes we want for CI.

## Lead stacks for the gate-oxide lead

With the third-cut cell merged, the layout script stopped with "no row holds both nets of XCL1". Each plate stack is drawn beside a row whose tracks carry both of the lead's nets, and the lead MIM now ends on the gate node m1, which no pair row carries. The stack's job is still to couple the input onto the opposite cascode source, so a lead MIM that ends on a transistor's gate now gets its stack onto that transistor's channel net (d2 for XCL1). The gate devices XMV1 and XMV2 have a common-centroid row of their own between the auxiliary pair and the cascodes, so the d1 and d2 columns keep their length, and m1 and m2 run as a track pair.

The first extraction of that drawing failed every operating point. `ac` at tt stopped on "Transient op failed, timestep too small" at every trial, and `q` at tt reached code 9 in 20 minutes (extracted). The cell is 36 um taller for the 2 pF MIMs, so it now reaches below the matrix, and the vss bar under the cells moved down with it. The Metal4 strip under the matrix's bottom ring of dummies had been that bar, so the dummies were left on floating islands, which LVS does not see because only dummy MIMs sit on them. ngspice reported a singular matrix at those nets. The matrix now draws its own strip under the bottom ring, and `ac` at tt runs clean.

The stacks of 450 um2 were sized for the 0.5 pF MIM lead. With the new cell `gyrator_core` at tt gave Q of 59.6 extracted against 43.1 on the schematic, and `q` at tt gave 60.3 at the trimmed code 63, 41% above the schematic's 42.65 at code 35. Stacks of 900 um2 gave 48.9 in `gyrator_core`, and 1200 um2 gives 43.7. With 1200 um2 per stack the extracted core gives these figures at tt:

| Bench | Extracted | Schematic |
|---|---|---|
| `q` at the trimmed code | 42.86 (code 64) | 42.65 (code 35) |
| `q` over all codes | 40.17 to 47.63 | 40.56 to 43.74 |
| `ac` trimmed code | 64 | 35 |
| `ac` pole for a notch on 36 MHz | 39.91 MHz | 40.74 MHz |
| `ac` image rejection | 35.0 dB | 35.0 dB |
| `ac` gain | 5.5 dB | 4.3 dB |

At the same code the two differ by up to 8.9% (code 0). The core is 794.5 by 506.0 um (0.402 mm2), DRC is clean and LVS matches.

At the extremes the extracted core keeps more of the spread than the schematic. At ff_1p32V_m20C `ac` trims to code 5 with the pole at 39.73 MHz for a notch on 36 MHz, and `q` gives 78.6 there and 64.1 to 80.0 over all codes, against 62.0 to 65.3 on the schematic. At ss_1p08V_85C the DAC runs out before the resonance reaches 40 MHz, so `q` is read at code 127, where it gives 25.7 (25.7 to 29.8 over all codes) against 26.3 on the schematic. There `ac` ends its search at code 0 with -1.4 dB, because even code 127 leaves the pole under 36 MHz (extracted).

## Cascode-source diffusion counted twice in the extraction

Magic puts the whole diffusion of a node on a device whose source and drain share that node. The dummies show it on vss (about 1900 um2 on one dummy), and layout/combine_fingers.py drops them. The lead gate devices XMV1 and XMV2 also have source and drain on one net, so they stay, and one finger of each carries 55 to 65 um2 of source area and 0.7 to 0.8 mm of perimeter. The extracted d2 then has 163 um2 of diffusion where the schematic's devices give about 66 um2. That extra junction capacitance delays the pair's current like the wiring does, so part of the 1200 um2 of plate stack above makes up for capacitance that the silicon will not have, and the real core would come out with a lower Q than the extracted one. The stack should be sized again once the extraction gives such a device only its own diffusion.

## Calibration and .ac search part: the comparator's reference

With the third-cut cell, the segmented DAC and the extracted core, a signoff run of `calibration` gave code 65 at tt where the `ac` bench's search gave 63 (notch +0.70%), 95 against 107 at ss_1p08V_m20C (-6.35%) and 119 against 124 at ss_1p08V_85C (-2.95%). A transient of the search at ss_1p08V_m20C that wrote out the comparator's nodes showed the cause. The divider that makes vref was cut while the comparator was off, so vref sat at vdd. After enable it had to pull the lead network back to a quarter of vdd through the divider's 112 kOhm, and the two 7 pF blocking capacitors and the 1.15 pF lead capacitors make that a time constant of about 1.9 us. At 1.2 us into the search vref was still at 0.80 V instead of 0.27 V. Meanwhile the preamplifier's PMOS inputs were nearly off (no output at codes 127 and 119), and the latch's PMOS inputs, which sit on vref, took longer than the half period to resolve. The latch then followed the input for about 10 ns after the edge, so decisions came out with the wrong sign, and at code 95 a +76 mV input gave a lag.

The divider now stays on while the comparator is off (2.4 uW), so enable does not move vref. `calibration` at ss_1p08V_m20C now gives code 108 against 107 from the .ac search, a notch error of +0.13% and 36.4 dB (`signoff sim signoff/caunif.toml calibration --corner ss_1p08V_m20C` on the extracted core, 2026-12-24).

## Latch sampled up to 2.6 ns after the edge

With vref mended, `calibration` at tt still ended two codes above the .ac search (65 against 63, +0.70%). A fixed-code transient at tt in search mode put the gyrator node X within 2.5 degrees of the .ac phase at codes 63 to 65, so the difference lay in the comparator. A bench of our own drove the comparator alone with a 2 mV sine at 36.1 MHz, so that its phase slid past the clock edge, and compared each decision with the sign of the latch input at a range of delays after the edge. The decisions followed the input 2.0 ns after the edge at tt, 2.6 ns at ss_1p08V_m20C and 1.5 ns at ff_1p32V_m20C. The weak 0.5u/1u tail lets the PMOS pair integrate for that long, and at 36 MHz this is 20 to 34 degrees of lag that neither the `comparator_path` bench nor the .ac search sees.

A 2u/0.13u or 4u/0.13u tail samples within 0.75 ns, but the offset at the inputs rose to -0.97 and +0.51 mV in the first two mismatch samples at tt (against -0.15 and -0.02 mV), because the short integration no longer divides the cross-coupled pairs' offset, and the 4u tail stopped the operating point at ss_1p08V_m20C. A 1u/0.5u tail samples 1.0 ns after the edge at tt and 1.25 ns at ss_1p08V_m20C, with -0.14 and -0.24 mV in the same two samples, and is the one used. The remaining 13 to 16 degrees of lag is not taken up by the lead network yet.

## Latch fired on every cycle

A profile of a 1 us calibration transient at tt took 78 s with the comparator clocked and 39 s with its clock held low. The latch regenerated on every rising edge, although only the 32nd decision of a trial is read, and each regeneration forces short time steps. Each firing also kicked the third stage's storage nodes. The search logic now has an output `sample`, high over the last cycle of each trial, and the latch clock is the NAND of clk, en and sample, so the latch fires once a trial. Benches without the logic hold `sample` low through a 100 ohm driver, and `comparator_offset` raises it for the 32nd cycle. The first two mismatch samples of `comparator_offset` at tt then gave +0.17 and -0.07 mV, and the comparator draws 77 uA while enabled instead of 90 uA (`signoff sim signoff/caunif.toml comparator_offset --corner tt --samples 2`, 2026-12-24).

## First trial spoiled by the start of the search

At ss_1p08V_85C the search ended at code 126 or 127 where the .ac search gives 124. The first trial starts with the code's jump from 64 to 127, gm_input's switch to a quarter of its current and the comparator's enable, all at once, and a transient of the search at ss_1p08V_85C showed node X ringing through that whole trial (39.7 mV at the 12th edge, 2.0 mV at the 28th and 6.2 mV at the 32nd). With the loaded Q of 25 there, the pole's ring decays with about 0.2 us, so 32 cycles leave it as large as the pilot's response near the notch, and the first decision at 127 came out as a lead. The logic now spends one trial at code 127 before the coarse steps start and drops its decision. The search takes one trial longer (23 decisions at most).

## Lock point under the gain minimum

With the latch strobed, `calibration` gives the same code as the .ac search at tt, ss_1p08V_m20C and both ff corners, and the notch lands at -0.37 to -0.23% at the five corners. Over the mismatch samples at tt the codes again equal the .ac search's, but the notch errors are -0.54, -0.37, -0.15 and -0.62% in the first four, so `notch_mismatch` misses. The search is exact, and the spread comes from where the comparator path's phase crosses zero. On average the lock sits about 0.4% under the gain minimum, which at Q = 44 is about 20 degrees too much lead. The 13 degree target of the lead network was set with the second-cut cell and without the latch's sampling delay, and it has not been set again for the third-cut cell (`signoff sim signoff/caunif.toml calibration --corner tt --samples 5`, 2026-12-24).

## CI twice over its CPU budget

`.ci/run` on a fresh clone on 2026-12-24 took 51 minutes of wall time and 398 CPU-minutes, against 206 for the run before the segmented DAC and the third-cut cell went in. Calibration took about 17 CPU-minutes a run against 7 at tt before, im3 56 minutes for five corners, startup about 10 a corner and compression about 9. The likely cause, not yet measured bench by bench, is the segmented DAC. It carries its decoder, its segment selects and a steering pair for every cell group, so every transient steps several hundred more devices, and `gm_codes` showed each operating point taking about 700 gmin steps on about 760 transistor models. This is not fixed yet. The DAC's digital part could be made smaller (one decoder for the segments instead of gates per cell group) before any bench is cut, and the calibration's own .ac search and held-code sweep could share one operating point.

After the leaner DAC, the strobed latch and 0.4 ns steps in `im3`, `.ci/run` on a fresh clone took 41 minutes of wall time and 309 CPU-minutes. Calibration still takes 128 CPU-minutes for its ten runs, because the searches at the ff corners, whose codes lie near 12, run for about 20 us of pilot at about 15 CPU-minutes each. CI is still over its budget.

## DAC switches dominated every whole-filter run

The sixteen-segment DAC had a one-hot select for every pair of segments and a steering subcircuit of four to six switches for every cell group, 682 MOS devices once expanded, where the rest of the filter has about 400. A 1 us calibration transient at tt spent 73 s in analysis, and 28 s with ideal sources in place of the DAC. We now steer through line nodes. Each segment k from 1 to 15 has a node m<k>, which a switch pair ties to the core node g while the thermometer line of segment k is high and to vdd otherwise (m<0> is g itself). A bit cell of segment k goes to m<k> while its bit is high and to m<k+1> while it is low, so it needs one switch pair on its own bit. In segment m every cell below m is on through one of the two nodes, the bits of segment m follow the code, and the step cell of segment k sits on m<k> with no switch of its own. When the code enters segment k, the bits of segment k-1 move from m<k-1> to m<k>, both already on the core, so only the step cell is added. Each half-LSB cell is steered by `half` to a node h<m>, which goes to vdd from segment 2m+2 upward and to m<2m> below it (the last cell goes to m<14> directly).

The cells, their sizes and the table are those of the old DAC. tests/test_dac_netlist.py walks the switches of dac.sp for every code with `half` low and high, checks the sixteenths that reach g against the table, and checks that each segment boundary adds only its step cell. The line switches are 2u/0.13u because each carries up to eight LSBs of its segment. At ss_1p08V_m20C and code 127 the operating point puts m<15> 42 mV and the drain of its largest bit 64 mV under g, which leaves the cell cascodes about 0.3 V across them.

| Devices | Before | After |
|---|---|---|
| Reference, cascode bias, core mirror and outputs | 25 | 25 |
| Bit inverters | 32 | 32 |
| Thermometer decoder | 104 | 104 |
| Segment selects | 36 | 0 |
| Steering switches | 338 | 156 |
| Base | 5 | 5 |
| Switched cells and their cascodes | 142 | 142 |
| Total | 682 | 464 |

`gm_codes` (schematic) gives the end gm within 0.02% of the old DAC's, and every step stays positive:

| Corner | Largest step before | Largest step after | Smallest step after | gm at codes 0 and 127 after |
|---|---|---|---|---|
| tt | 0.5101% (code 64) | 0.5099% (code 64) | 0.414% | 1.5977 and 2.8787 mS |
| ss_1p08V_m20C | 0.5430% (code 88) | 0.5426% (code 88) | 0.436% | 1.3551 and 2.5492 mS |
| ff_1p32V_85C | 0.5423% (code 0) | 0.5422% (code 39) | 0.353% | 1.8445 and 3.3747 mS |

The old DAC gave 1.5977 and 2.8788 mS at tt, 1.3551 and 2.5494 mS at ss_1p08V_m20C and 1.8446 and 3.3751 mS at ff_1p32V_85C. `ac` at tt trims to code 63 with 35.7 dB of image rejection and 5.9 dB of gain (extracted core), as before. In two runs side by side with the old DAC, the calibration transient above spends 61.0 and 62.4 s in analysis against 73.3 and 74.8 s, and `gm_codes` takes 4.6, 5.4 and 3.3 minutes of one core at tt, ss_1p08V_m20C and ff_1p32V_85C against 6.5, 7.2 and 5.2.

We also tried the DAC without the cascodes of the switched cells, so that the bit switch or the line switch would hold each cell's drain. `gm_codes` at tt then gave a largest step of 0.611% at code 0, and gm at code 64 rose by 5.8% (2.2633 against 2.1392 mS). The cells' drains then sit at the switch nodes, 0.67 to 0.75 V at tt, while the reference diode XQ that sets their gate has its drain at 0.13 V, so every sixteenth cell carries more than its share against the base and the table moves. Those nodes also follow g, which falls by 50 mV from code 64 to 127. The cascodes stay.

## Search started too soon after power-up

The `calibration` bench releases `rst_n` 40 ns after an operating point, so nothing in CI started the search from a dead chip. A copy of that transient with the supply ramped from zero in 0.1 us, and `rst_n` and `start` released 5 us after the ramp, ended on code 0 at ss_1p08V_m20C with -1.3 dB of image rejection and the notch at 21.2 MHz, where the same search from the operating point ends on code 107. A start after 10 us gave the same code 0, and starts after 15, 20, 25 and 30 us gave code 107, 35.9 dB and -0.37% (`signoff sim signoff/caunif.toml BENCH --corner ss_1p08V_m20C`, 2026-12-25).

The cause is the DAC's fine reference node nq, the gate of XQ and of every switched sixteenth cell, which only the fine reference's half a microamp charges. A copy of the first power-up deck below, with a 20 us wait, that wrote out nq put it at 0.077, 0.153, 0.197 and 0.205 V at 5, 10, 15 and 20 us after the ramp, against 0.206 V at the operating point. Until nq is up, every switched cell of the DAC carries less than its share, so the early trials see a gyrator far below its final gm, which the phase detector reads as a lag (finding 1 of the design review). The `startup` bench does not see this, because it judges the bias mirror and the loops' errors, none of which hangs on nq.

The first power-up runs took the calibration deck's pilot as it stands, two sources tied to ground. They ended on code 127 at every wait from 15 to 25 us. A comparison of node voltages 20 us after the ramp against the operating point showed gm_input's inputs near 0 V and node X at 1.05 V. The ground-tied sources hold the far plates of the fixture's 10 nF coupling capacitors, so the pins can only rise as the input bias ladder's 5 uA charges 20 nF, which takes milliseconds. The power-up benches drive the pilot from one floating source, as `ac`, `startup` and `compression` do, and the README gives the wait for such a source and the estimate for a ground-tied one. The first run of the 5 us case also stopped without a figure, because code 0 put the notch below the held-code sweep's 30 MHz. The bench now sweeps 10 to 80 MHz again when the least gain lies at an end of the first sweep, and prints the notch at 21.2 MHz.

We made no circuit change. The README asks for `start` at least 20 us after the supply is in range, and the `powerup_wait` bench shows that wait at every corner (codes 63, 107, 126, 13 and 12, equal to the `calibration` bench's codes from the operating point in the CI run of 2026-12-24). CI repeats it at ss_1p08V_m20C, beside `powerup_5us`, which stays as a listed miss. A faster charge of nq, for example a start-up kick on the fine reference, would shorten the wait but is not built.

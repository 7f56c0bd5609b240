Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and again later by reading the plan and the specification. Each finding below gives the
failing case, its severity, the fix and the test or run that now covers it. Where no run covers a
finding yet, the table says so, and the item is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The phase detector reads a trial wrongly once its gm is more than about 10% below the
       target, because the output leads only between the zero and the pole. A binary search from
       code 64 ends near code 0 for many targets.
     - high
     - The search approaches from above: steps down from 127 until a lead, then a bisection of
       the window one code beyond each side of the last step, then a one-code walk. The steps
       are now 8 codes (finding 11). The benches' own .ac search follows the same rule.
     - ``logic`` (every target 0 to 127), ``calibration`` at every corner, ``ac`` and its trim
       search
   * - 2
     - The IM3 budget left out the resonator's gain on the cells' own distortion, which reaches the
       output about Q times higher.
     - high
     - Not fixed. The first-cut cells measure -20 dBc in ``im3`` at typical against -40 dBc.
     - ``im3`` at every corner; pending
   * - 3
     - A half-LSB offset present during the search and the finite-Q offset of the gain minimum
       both pull the notch the same way.
     - high
     - The half-LSB cell is switched on only after ``done``; the comparator path carries a CR lead
       near 12 degrees at 36 MHz.
     - ``notch`` and ``notch_mismatch`` through ``calibration``
   * - 4
     - A fixed negative-conductance pair at tens of uA gives several times the node loss, and
       the resonator oscillates.
     - high
     - The pair runs at a few uA in 2 um devices, its tail a copy of the DAC's ``ineg`` output.
       Q is 35 to 48 over the codes at typical but 17 to 29 at ss_1p08V_85C.
     - ``q`` at all 128 codes at every corner
   * - 5
     - The gain window did not hold across corners, because the gain after calibration goes as
       Q over R C.
     - high
     - gm_input is a scaled replica of the gyrator cell fed from its own DAC output, and R_X is
       set by the common-mode sense resistors.
     - ``ac`` gain at every corner
   * - 6
     - The DAC range was stated in current while the cells' gm goes roughly as the square root
       of the current.
     - high
     - The DAC is specified in gm. It runs through sixteen segments of eight codes whose LSB
       grows with the current, so the gm steps stay at or under 0.55% at every corner while the
       range spans -26% to +35% of the code-64 gm at typical. On the extracted core the trimmed
       codes run from 12 to 124, so ss_1p08V_85C is still five codes short of its spare codes.
     - ``gm_codes`` (the project's own bench) and ``ac`` at every corner
   * - 7
     - Ringing after a 32-code step can outlast the 32-cycle wait and keep a wrong bit.
     - high
     - Steps are 8 codes, the bisection window overlaps the coarse step, and the search ends
       with a one-code walk. Q is 35 to 48 at typical.
     - ``calibration`` at every corner
   * - 8
     - The auto-zero charge leaks through the network meant to set the lead.
     - high
     - The lead is a separate CR network ahead of floating offset-storage capacitors, whose
       signal-side plates are shorted to a common level during auto-zero.
     - ``comparator_offset`` (the project's own bench, with mismatch samples); ``notch_mismatch``
   * - 9
     - The sign convention depends on the input pair's wiring.
     - medium
     - A positive differential input drives current into ``xp``, the drain of the ``inn``
       device, and a positive sample raises gm.
     - ``calibration``; the planted fault that swaps the comparator inputs is not built yet
   * - 10
     - The common-mode levels left no room for the tail at 1.08 V and -20 C.
     - medium
     - Node levels follow a replica Vgs plus 0.2 V, so the tails keep their headroom at every
       corner.
     - every row at ss_1p08V_m20C

Second review
-------------

A second review worked five cases from the plan and the specification. Each was checked with
the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The 200 mVpp pilot compresses the gyrator cells in a trial below the target, so the pole
       drops under the pilot and a trial that should lead reads as lagging. Held, and worse than
       stated: at typical, a transient at code 31, seven codes under the .ac target, gave the
       output 77 degrees behind the pilot where .ac gives 62 degrees ahead, and the first
       calibration ended at code 0.
     - high
     - gm_input drops to a quarter of its current while the comparator is enabled, which cuts
       the node swings by about 2.3; the same transient then leads by 63 degrees. A trial fifteen
       codes under the target still lagged, so the coarse step is now 8 codes, as suggested. The
       model with compression is not built yet.
     - ``calibration``; the ``ac`` trim search runs in the same mode
   * - 12
     - The gyrator cells miss the IM3 budget, and 5 mS per device into floating capacitors
       costs more current than the power budget holds. Held.
     - high
     - The cells now cancel their cubic term with a cross-coupled auxiliary pair (finding 11 of
       the second review) at 1.17 mA each. ``im3`` on the extracted core still gives -38.3 dBc at
       typical and -17.6 dBc at ff_1p32V_m20C, so the row is on the pending list.
     - ``cell_im3``; ``im3`` at every corner; pending
   * - 13
     - Node X multiplies the input pair's offset by Gm_in times R_X, 20 to 40, and no row sees
       it at low supply. Held: the ``ac`` bench's X offset was -91 to +106 mV over ten mismatch
       samples at typical.
     - high
     - A slow differential servo at X, its corner near 5 kHz. The CI run of 2026-12-24 gives -7.7
       to +4.0 mV over ten samples at typical and -6.5 to +4.5 mV over five at ss_1p08V_m20C.
     - ``ac`` prints ``x_offset_mv`` in every mismatch sample (rows ``x_offset`` and
       ``x_offset_cold``)
   * - 14
     - Ringing can spoil a bisection decision, and the bisection has no overlap to repair it.
       Held in the logic bench's model.
     - high
     - The search ends with a one-code walk until the decision changes sign. One flipped
       decision before the walk is repaired for every target; a flip in the walk's own last two
       decisions still leaves the result one code off, and those 508 cases are listed misses.
     - ``logic`` (every target with one flipped decision); ``calibration``
   * - 15
     - The image-rejection rows can pass on the schematic core while the drawn core, which the
       specification requires, is below 30 dB.
     - high
     - The gyrator core is drawn and checked by signoff/gyrator.toml (DRC, LVS, extraction and
       the core's resonance), and every bench of signoff/caunif.toml simulates its extraction.
     - ``signoff run signoff/gyrator.toml``; every bench of signoff/caunif.toml

Review of the second cut
------------------------

The revised plan for the second cut of the gyrator cell, the DAC, the notch budget, the servo at
X and the layout was reviewed once more against the measured split of the first cut. The findings
keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The cell rules could not meet the IM3 row within the power row: degeneration alone needs
       1.6 to 2 mA per cell for -66 dBc, and at -66 dBc the output is still -37 to -41 dBc.
     - high
     - Each cell must reach -70 dBc of its own at 27 mV per tone at -20 and 85 C, with its cubic
       term cancelled by a cross-coupled auxiliary pair (derivative superposition) rather than
       diluted, within 1.2 mA.
     - ``cell_im3`` (the project's own one-cell bench, at three temperatures); ``im3`` at every
       corner
   * - 12
     - The Q rules held Q in 35 to 70 only in a narrow corner of the options, because the loss
       terms scale differently over codes and R_X was far below 150 kOhm.
     - high
     - The defined loss is a small copy of the cell's own pair and the negative-conductance pair
       takes a DAC output, both in the tails' ratio. gm_input has cascodes, loads in saturation
       and 1 MOhm sense resistors, so R_X is 180 kOhm at typical.
     - ``q`` at every code and corner; the Q split at three corners in the design notes
   * - 13
     - The lock point no longer sat on the notch, and a CR lead cannot stay within 3 degrees
       over corners because its lead falls as R C rises while the poles' lag grows.
     - high
     - The lead comes from left-half-plane zeros of rppd and MIM, behind a DC block near
       3 MHz. The latch itself samples about 1 ns after the clock edge (13 to 16 degrees), which
       ``comparator_path`` does not see, and the lead does not take it up yet.
     - ``comparator_path`` (the project's own bench, at every corner); ``calibration``, whose
       code is printed beside the .ac search's at every corner; ``notch`` and ``notch_mismatch``
   * - 14
     - The comparator's residual offset in the quarter-current mode was worth 0.12 to 0.18 % of
       notch alone, and the pilot's compression had no line in the notch budget.
     - high
     - The residual must stay under 0.12 mV, and the compression must move the notch by under
       0.1 %. A third preamplifier stage with its own output storage divides the latch offset by
       the gain of all three stages, but the storage does not cover the latch itself, and the
       residual is still above 0.12 mV (signoff/pending).
     - ``comparator_offset`` with mismatch samples at typical and the slow corners;
       ``compression`` (the project's own bench, a transient at the trimmed code against .ac)
   * - 15
     - A capacitance-only extraction cannot see the resistance of the array wiring, worth
       2.5e-3 of 1/Q per ohm.
     - medium
     - The arrays are fed by TopMetal trees of at most 0.1 Ohm per side, printed by the layout
       script from the drawn geometry.
     - ``make layout`` prints the tree resistance of every array; ``q`` on the extracted core

The same review found the servo at X sound on loss, notch and settling, but short of phase margin
at a 100 kHz corner. Its sensing network now has its corner at 5 kHz, and the ``stability`` bench
probes its loop at every corner.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Started 5 us after power-up, the search ends on code 0 at ss_1p08V_m20C, as the DAC's fine
       reference is still charging.
     - high
     - ``start`` comes 20 us after the supply is in range (README).
     - ``powerup_wait``; ``powerup_5us``, a listed miss
   * - 17
     - A code found at one temperature or supply loses the notch once either has moved, and
       nothing tells the user.
     - high
     - The README asks for a new search after such a move. Tracking is not built.
     - no bench

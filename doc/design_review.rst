.. ===========================================================================
.. design_review.rst   design review findings and their coverage
.. ===========================================================================

=====================================
Claritytune Design Review Findings
=====================================

1. Review
=========

The Claritytune Architecture was reviewed before any circuit was drawn, by
reading it with the specification and the locked limits and working concrete
cases through them at the worst corner. Each finding below came with a
failing case. A second review of the architecture later added three more
cases, which are listed in section 3, and a review of the first cut added
five, which are listed in section 4, and a review of the crossings added
five, which are listed in section 5. The review of the finished
specification and of the work beyond it added fifteen, which are listed in
section 8. Figures in sections 2 and 3 are
schematic figures from the ``signoff run`` of commit 7020b23 unless they
name another run.

2. First review
===============

The findings of the first review are listed in the following table, with the
fix that the architecture took and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gm taken per output while the node equations use it as a
       differential figure. The trimmed cutoff lands at 2.0 MHz.
     - breaks cutoff
     - Gm is the differential Iout / Vin = 2 K_N V_B, every capacitor is a
       per-side value, and Cs samples half the reference on each side.
     - ``tests/test_sizing.py``: an ideal 22 uS biquad with 5 pF and 2.5 pF
       per side cuts off at 0.99 MHz, and a factor of 2 in Gm or C fails.
       The cutoff row.
   * - 2
     - Cs dumped onto a passive Ch settles to under 1 mV for half a step,
       so the comparator offset and the master's offset pick the code.
     - breaks cutoff_mismatch
     - A chopped active integrator (Ch = 2 pF in feedback) takes the
       difference, about 18 mV for half a step after 8 cycles.
     - ``integrator_loop`` (integrator_phase_margin row, 92 degrees) and
       ``make offset-run``, a trimmed run with a 6 mV comparator offset
       planted in a copy of the netlist (section 4). The cutoff_mismatch row.
   * - 3
     - Output conductance of the cells, the CMFB and the ADC loads n1 and n2
       but not the master.
     - risks cutoff
     - NMOS cascodes, long PMOS loads, CMFB sensing through source
       followers, and the remaining loss taken up in C1 and C2.
     - ``make gm-cell`` prints the loss of one cell, 1.15% of Gm at code
       32 (``gm_cell`` at tt). Closed over the corners later.
   * - 4
     - A temperature-flat V_B over a 2:1 span does not cover K_N and the MIM
       spread, and the search truncates.
     - breaks cutoff at crossings
     - V_B follows 1/(K_N R) through a constant-gm bias, the span is 2.6:1,
       and the master runs half a unit low during the search.
     - ``trimmed`` prints the code, and ``make crossings`` records it at six
       crossings (the Claritytune Crossings Record). The 2.6:1 span railed
       the code at four crossings and was widened later (finding 14).
   * - 5
     - The noise budget left out flicker noise.
     - breaks noise
     - Large gate areas in the quad, shifters and loads.
     - The noise row runs from ``trimmed``: 181.0 uVrms at 27 C and
       180.7 uVrms at 85 C in the clean-clone run of commit 0cbd7cf
       (extracted core).
   * - 6
     - The search started at reset release while the bias was still
       settling.
     - risks cutoff
     - The search waits 16 cycles, done rises at cycle 88, and the bias
       must start within 3 us.
     - ``whole`` runs the datasheet's power-up order, releases reset 7.5 us
       after the supply ramp and measures 21.1 us to done with the clock
       5% fast. The bias_startup row (at most 0.90 us over the corners in
       the clean-clone run of commit 0cbd7cf).
   * - 7
     - After done the master kept integrating and railed.
     - minor
     - done holds Ch in reset and powers down the master, the integrator
       and the comparator.
     - ``whole`` reads the code after each search and the supply current
       after the retune's done (316 uA against 456 uA during calibration at
       tt, clean-clone run of commit 0cbd7cf).
   * - 8
     - The model's HD3 is judged near the numerical floor of ngspice.
     - risks model_agreement
     - Unclocked HD3 runs with tight tolerances and a floor check.
     - ``model`` runs the trimmed filter unclocked at 200, 100 and 50 mVpp
       (reltol 1e-7, fixed 2 ns step, four whole periods) and prints
       hd3_halving_db, the drop from 100 to 50 mVpp, held by the project's
       row model_hd3_floor (at least 9 dB): 11.0 dB at tt, and 11.0 dB in
       the model, so the floor is not reached (clean-clone CI of commit
       d0c8ff1). From 200 to
       100 mVpp the drop is 8.2 dB, because the fifth-order term of the
       flattened cell opposes the third. A 1 ns step gave the same HD3 to
       0.01 dB (plain ngspice run of the same deck at code 33).

3. Second review
================

The cases of the second review, which were found by reading the
architecture, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - A master carrying an extra half step rounds the wrong way: the
       search then ends 0.5 to 1.5 steps low.
     - already handled
     - ``trim_dac`` removes half a unit from the master's base while
       ``half`` is asserted, so the master runs at code - 0.5 and the search
       ends at the nearest code.
     - The logic bench sweeps the target from -0.4 to 63.4 in steps of 0.1
       and fails on any code more than half a step off. The planted fault
       ``search_without_half_step`` must be caught by it.
   * - 2
     - Reversing the master, Cs or the reference leaves the integrator's
       own offset integrating with one sign, 1% of Gm per millivolt.
     - fixed
     - The OTA's inputs and outputs are reversed together inside the Ch
       feedback while chop is asserted.
     - ``integrator_cal`` plants a 5 mV OTA offset in a copy of the netlist
       and prints the threshold shift, 0.33% (row
       integrator_offset_shift, at most 0.5%).
   * - 3
     - No configuration of kind analog checks the drawn core, so a layout
       change that breaks DRC or LVS would still pass the rows.
     - fixed
     - The drawn core has its own configuration of kind analog, with its
       cell bench, the corners and the planted layout fault, and the
       filter's benches use the netlist extracted from that layout.
     - ``signoff run`` of the core's configuration (DRC, LVS, extraction,
       row core_gm_deviation). The planted fault ``core_dummy_gate_floating``
       leaves the dummies' gates on a net of their own and is caught by
       LVS.

4. Review of the first cut
==========================

The first cut met every row at tt but missed the cutoff after trim at
ss_cold (0.930 MHz) and ff_hot (0.904 MHz) and in two of ten mismatch
samples. Its review by netlist reading and operating points found the five
cases below, numbered as in the Claritytune Design Review. Figures are
schematic figures from ``signoff sim`` of the named bench unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - vcm was a divider at 0.72 vdd (1.37 V at 1.9 V) while the reference
       sat at 1.30 V, so at ff_hot a slave's Gm at code 32 was 8.5% under
       the master's, with M1 at the edge of saturation.
     - breaks cutoff
     - vcm is the midpoint of the reference pins. The cascode gate is vcm
       less a replica of M1's drop plus I R plus a replica of the
       cascode's drop. The master's shifters share the filter's DAC and
       replica.
     - Rows vcm_level (``dac``, 1.300 V at every corner),
       quad_saturation_margin (``gm_cell``, at least 138 mV) and gm_ratio
       (``master_slave``, within 0.08% at every corner, 0.83% sigma over
       10 samples at tt). The cutoff rows.
   * - 10
     - Each Cs packet carried 3% too much charge because the summing node
       was still ramping at the end of phi2, and a 1 kOhm reference source
       with 10 pF added 2.2%. A 7% larger C1 and C2 unit centred tt only.
     - breaks cutoff over corners
     - The Cs bottom plates sit on followers of vcm (phi1) and of the
       summing node (phi2). The reference source is stated as at most
       1 kOhm with 1 nF per pin, and C1 and C2 are back at 12 and 4 units.
     - Row integrator_packet_error (``integrator_cal``, 0.43%, 0.28% and
       0.48% at tt, ss_cold and ff_hot). The cutoff rows.
   * - 11
     - C2 held 1.0 pF of ADC, gate and wire load beside 1.6 pF of MIM, and
       Cs used another unit, so the MIM corner moved the cutoff by +3.0%
       and -3.3%.
     - risks cutoff
     - Cs, C1, C2 and Ch use one 0.4 pF unit, and a MOS share of 23% in
       Cs matches the non-MIM share of C1 and C2.
     - The cutoff row at ss_cold (high C) and ff_hot (low C), and the
       crossings with the passives swapped (the Claritytune Crossings
       Record).
   * - 12
     - The DAC replica's follower gate sat at vdd less a gate-source drop,
       so its sink was in triode and V_B came out 24% above I R at
       ss_cold.
     - risks cutoff at crossings
     - A buffer holds the top of the V_B resistor at vcm, and the replica
       amplifier mirrors its pair's currents out.
     - Row dac_vb_error (``dac``, at most 0.79%). The planted fault
       ``replica_on_supply`` puts the replica back on a follower from vdd
       and is caught by that row at every corner (6.1%, 14.7% and 4.2% at
       tt, ss_cold and ff_hot).
   * - 13
     - One calibration transient took 9 to 16 minutes (36,818 time points)
       and a signoff run did 18 of them.
     - blocks corners and extraction in CI
     - The trimmed bench calibrates on the calibration path alone, and the
       phase generator times its gaps with two delay cells a phase instead
       of nine.
     - The CPU times of ``trimmed`` and ``whole`` at tt and of the whole
       signoff run, recorded in the README (section 3).

5. Review of the crossings
==========================

``make crossings`` on the repaired design missed the cutoff at five of six
crossings. The trim range, the cell's bias mirrors, its loads and the DAC's
buffer were reviewed against those runs and against plain operating-point
decks of the cell, the DAC and the calibration path at a forced code. The
five cases below changed the DAC's span, which the architecture sets, so
they were reviewed like the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Gm tunes only 1.5:1 over the 2.6:1 V_B span, because half of the
       degenerated cell's Gm does not follow V_B. The code railed at 63
       (0.812 MHz) at ss, 1.7 V, 85 C, high passives.
     - breaks cutoff at crossings
     - The DAC's base is 2 units and each unit is 2.5 times larger.
     - ``make crossings`` (the Claritytune Crossings Record) and the cutoff
       rows.
   * - 15
     - The cells' tail mirror used devices in two model bins, so the ratio
       moved by 9% over the corners and the master's output common mode
       fell to 1.14 V at ss, -40 C, low passives. The search ended at
       code 0.
     - breaks cutoff at crossings
     - Every mirror device of the cell is one 1.25/4 unit, and the tail
       has 15 of them.
     - Row master_common_mode (``master_slave``) at every corner.
   * - 16
     - The PMOS loads left saturation at ff, 1.7 V, 85 C, and the node loss
       reached 12.5% of Gm.
     - breaks cutoff at crossings
     - Loads of 30/9 instead of 14/9.
     - ``gm_cell`` prints the loss at each corner, and ``make crossings``
       runs it at that crossing.
   * - 17
     - The DAC's vcm buffer peaked by 10.8 dB at the small DAC currents of
       low codes, so V_B rang and the search decided bits wrongly.
     - breaks cutoff at crossings
     - A 4 uA bleed past the V_B resistor.
     - ``dac`` prints buffer_peak_db at code 32. The low codes are run by
       ``trimmed`` at the crossings that select them.
   * - 18
     - The DAC's bit devices of 1 to 32 um sat in four model bins, so the
       steps into codes 16 and 32 were 2.1 and 2.4 steps wide, and the
       search at tt and ss_cold stopped at 31 with the cutoff 2% low.
     - risks cutoff
     - Every bit is built of copies of one 1/4 unit.
     - The cutoff and cutoff_mismatch rows, whose codes at tt lie around
       the step into 32.

6. Offset run
=============

``make offset-run`` copies the project, places a 6 mV source in series with
one input device of the StrongARM (the 3-sigma budget) and runs ``trimmed``
at tt. The search still selected code 33 and the cutoff stayed at
1.0100 MHz, the same code and cutoff as without the offset (``make
offset-run`` on commit 022edb2, against ``signoff sim`` of ``trimmed`` at tt
on the same circuits). The first run of the same target, on the working
tree of commit 7020b23, had given code 44 and 0.993 MHz in both cases.

7. Planted cell fault
=====================

The planted fault ``tail_mirrored_one_to_one`` keeps 4 of the 15 units of the
tail mirror in ``gm_cell``, a 1:1 copy of the ibias diode, so the quad and
M7 share 5 uA instead of 18.75 uA. The offset pair drops below threshold at
balance and the cell's Gm falls off well inside the +/-150 mV sweep. Row
cell_gm_deviation (``gm_cell``, the specification's 10% on the unit cell at
code 32) catches it at every corner. The figures in the following table are
schematic figures from ``signoff sim`` of ``gm_cell`` on the working tree of
commit ba64572 and on a copy with the patch applied.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Gm deviation, design (%)
     - Gm deviation, fault (%)
     - Gm(0), design (uS)
     - Gm(0), fault (uS)
   * - tt
     - 0.20
     - 33.3
     - 24.3
     - 16.9
   * - ss_cold
     - 5.89
     - 59.6
     - 24.8
     - 15.1
   * - ff_hot
     - 0.69
     - 17.0
     - 25.8
     - 18.9

The slip also moves the model's figures, since the model fits the cell's
Iout(Vin) from the same schematic cell. The model bench at tt on a copy with
the patch applied (``signoff sim signoff/claritytune.toml model --corner tt``
on the working tree of commit a3ae564) gave a model Gm deviation of 29.4%
against 0.45% for the design, a model HD3 of -49.2 dBc against -89.1 dBc at
200 mVpp, and a code of 63 against 34, because the weaker master no longer
reaches the target. The drawn core keeps its own tail, so the filter's HD3
on transistors moved less (-62.8 dBc against -88.3 dBc) and model_agreement
failed by 13.6 dB as well.

Slips of the triode degeneration are not planted, because none of them
reaches the limit. Runs of the same deck with M5 and M6 at the 52.6/1 that
the square-law solver gives for its 273 Ohm at 0.3 V overdrive gave 1.35%,
5.43% and 1.41% at tt, ss_cold and ff_hot. A size of M5, M6 or M7 only moves
the triode resistance, and nine runs at tt that took it from 230 Ohm to M5
and M6 held off stayed under 4.3%.

8. Review of the finished specification
=======================================

With every row of the specification met, the product was reviewed as a
user meets it, and the plan for the work beyond the specification was
reviewed again. The fifteen cases below are numbered as in the Claritytune
Design Review. Findings 27 and 32 belong to the fourth-order version and
are not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - With the code that 27 C selects held, the cutoff at tt moves to
       about 1.2 MHz at -40 C and 0.9 MHz at 85 C, while the datasheet read
       as if 5% held over temperature.
     - breaks the product in service
     - A retune in service, the held-code drift measured and stated, and
       bias changes tried against it.
     - Row held_drift (``trimmed``, the held code at the other temperature
       end, at the three corners) and its stretch row. A second bias core
       in strong inversion now feeds the DAC (Claritytune Design Notes,
       note 2.40), and the three attempts are in the Claritytune Held-Code
       Drift Attempts.
   * - 20
     - The trimmed cutoff sits high by design, the code range is thin at
       the crossings, the DAC's half unit is a w=0.5 device, and mismatch
       runs at tt alone.
     - risks cutoff at crossings and in mismatch
     - Cs keeps the MIM fraction that the cutoff shows over the MIM corner
       (Claritytune Design Notes, note 2.45), the half unit is two 1/4
       units in series (note 2.43), and the DAC has a base of 17 units
       under a finer unit (note 2.42).
     - Rows cutoff_centred (0.98 to 1.02 MHz) and its stretch row at the
       three corners, and the crossing rows at ss and 85 C, ff and -40 C
       and tt at 1.7 and 1.9 V (cutoff within 4.5%, code at least 4 from
       either end, code step at most 2%), all from ``trimmed``. Mismatch at
       ss_cold and ff_hot in the Claritytune Mismatch Record
       (``make mismatch-records``).
   * - 21
     - The locked Gm-deviation row was labelled extracted, but the
       trimmed testbench swept the schematic cell.
     - breaks a locked row's meaning
     - ``trimmed`` sweeps G1 of the extracted core at the code it has just
       selected, and prints which netlist it reads.
     - Row gm_deviation at the three corners.
   * - 22
     - The reference pins carried 1 kOhm and 1 nF in every testbench, and
       with 10 pF the cutoff moved 2.2%. vcm was the midpoint of refp and
       refn, the clock had no accuracy budget and the power-up order was
       not stated.
     - risks cutoff in the user's system
     - The reference pins are stated with their source (at most 1 kOhm
       with at least 1 nF, or at most 30 Ohm with at least 10 pF), and
       every testbench uses 1 kOhm with 1 nF. A sampled master input that
       would have allowed 10 pF with 1 kOhm was simulated and not adopted
       (Claritytune Design Notes, note 2.38). vcm has its own pin. The
       datasheet states the clock accuracy (0.5%) and the power-up order,
       which ``whole`` runs.
     - Row integrator_packet_error at the stated source, and rows cutoff
       and function with every testbench at that source.
   * - 23
     - A reset after done walked the running filter's DAC through trial
       codes for 22 us.
     - breaks the product in service
     - A retune pin. During its search the filter's shifter gate is held
       on 2 pF by ``pg_hold`` and reconnected at done.
     - ``whole`` runs a retune at every corner with a tone running: rows
       retune_vb_move and retune_code_shift, and function after the
       retune. Rows hold_step and hold_droop (``pg_hold``). The logic
       testbench's retune cases (row logic_bench).
   * - 24
     - Bias tracking cannot hold the cutoff over temperature: the bias core
       runs in moderate inversion, Gm follows V_B with a slope of 0.54, and
       both usable poly resistors rise with temperature.
     - breaks the plan's drift fix
     - The retune is the answer in service, and the drift is stated.
     - Row held_drift and the Claritytune Held-Code Drift Attempts.
   * - 25
     - Two DAC copies on one replica loop cannot search apart, and a loop
       each loses the offset cancellation.
     - breaks the retune's accuracy
     - One DAC and one replica loop, with the filter's pgf held.
     - ``whole``: code C after the retune against the code ``trimmed``
       selects at the same corner, and row retune_vb_move.
   * - 26
     - A non-MIM share of C2 under 15% cannot be reached within 650 uA.
     - blocks the centring plan
     - Cs keeps a MOS share, now sized by the cutoff's own move over the
       MIM corner rather than by the nodes' non-MIM fractions, and the
       filter was scaled by about 1.5 (note 2.41).
     - Rows cutoff_centred and cutoff at ss_cold and ff_hot (high and low
       passives), and rows noise, noise_stretch and supply_current.
   * - 27
     - The fourth-order version with unit capacitors misses 200 uVrms.
     - breaks the fourth-order rows
     - Later work on the fourth-order version.
     - Not yet covered.
   * - 28
     - The calibration budget plus drift and DAC copies is 8% in service
       against 5%, before any clock error.
     - risks the in-service claim
     - The datasheet states the drift per C, the clock accuracy and the
       temperature step after which a retune is due.
     - The Claritytune Datasheet, section 8, from the runs of rows
       held_drift and cutoff.
   * - 29
     - A cutoff row of 0.99 to 1.01 MHz cannot hold with the DAC's steps.
     - breaks the centring rows
     - The centred row is 0.98 to 1.02 MHz with 0.99 to 1.01 as a stretch
       row. ``trimmed`` prints the cutoff step of one code at the selected
       code. The runs showed the largest step at mid codes and 85 C (2.36%
       at ff_hot), not at the lowest code, so the DAC's unit is 0.73 of its
       first I R on a base of 17 units (note 2.42).
     - Row code_step at the three corners and the crossing rows'
       code-step rows.
   * - 30
     - The runs of the new work do not fit CI's 30 minutes.
     - costs time
     - The retune runs inside ``whole``, one transient a corner. The
       later long records are make targets.
     - The CI time of each landing, recorded in the README: the
       clean-clone run of commit 0cbd7cf took 23 min 40 s on 8 cores, and
       ``whole`` took 876, 943 and 848 s of transient analysis at tt,
       ss_cold and ff_hot. Outside CI, ``make mismatch-records`` and
       ``make crossings-function`` write the Claritytune Mismatch Record
       and the Claritytune Function Record, failures included.
   * - 31
     - The scale for the noise stretch leaves the noise over 150 uVrms
       and the current near 650 uA.
     - breaks the noise stretch
     - C, Gm and Cs scaled by about 1.5, the shifters with the cells, and
       the Cs followers' current scaled only as far as Cs needs (note
       2.41).
     - Rows noise_stretch at 27 and 85 C and supply_current (``trimmed``
       and ``whole`` at tt).
   * - 32
     - The 250 kHz band's current after done is over 450 uA at the scale
       first planned.
     - breaks the fourth-order current row
     - Later work on the fourth-order version.
     - Not yet covered.
   * - 33
     - At the ff, 1.9 V, -40 C crossing the trimmed cutoff was 1.048 MHz,
       so with the clock 0.5% fast the cutoff is outside 5% just after a
       retune.
     - breaks the in-service claim at a corner of the range
     - The in-service budget takes the worst trimmed cutoff over the
       corners and crossings, and states the retune step where it is
       smallest. Crossing rows hold the trimmed cutoff within 4.5%.
     - Rows crossing_ss_hot_cutoff, crossing_ff_cold_cutoff and
       crossing_tt_supply_cutoff (``trimmed`` through the rows' ``at``),
       and the Claritytune Datasheet, section 8.

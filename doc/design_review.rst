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
cases, which are listed in section 3. Figures quoted here are schematic
figures from the ``signoff run`` of commit 7020b23 unless they name another
run.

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
     - ``trimmed`` prints the code (44 at tt, 31 at ss_cold, 41 at
       ff_hot). The crossings run is not built yet and is listed as pending.
   * - 5
     - The noise budget left out flicker noise.
     - breaks noise
     - Large gate areas in the quad, shifters and loads.
     - The noise row runs from ``trimmed``: 190.6 uVrms at 27 C and
       180.4 uVrms at 85 C after the changes in the design notes.
   * - 6
     - The search started at reset release while the bias was still
       settling.
     - risks cutoff
     - The search waits 16 cycles, done rises at cycle 88, and the bias
       must start within 3 us.
     - ``whole`` releases reset at the end of the supply ramp and measures
       22.0 us to done. The bias_startup row (0.93 us at ss_cold).
   * - 7
     - After done the master kept integrating and railed.
     - minor
     - done holds Ch in reset and powers down the master, the integrator
       and the comparator.
     - ``whole`` reads the held code at 49 us and the supply current after
       done (265 uA against 408 uA during calibration).
   * - 8
     - The model's HD3 is judged near the numerical floor of ngspice.
     - risks model_agreement
     - Unclocked HD3 runs with tight tolerances and a floor check.
     - The model is not built yet and is listed as pending.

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
     - not built yet
     - The drawn core gets its own configuration of kind analog, with its
       cell bench, the corners and the planted layout fault, and the
       trimmed bench uses the netlist extracted from that layout.
     - Listed as pending until the layout is drawn.

4. Offset run
=============

``make offset-run`` copies the project, places a 6 mV source in series with
one input device of the StrongARM (the 3-sigma budget) and runs ``trimmed``
at tt. The search still selected code 44 and the cutoff stayed at
0.993 MHz, the same code and cutoff as without the offset (``make
offset-run`` on the working tree of commit 7020b23).

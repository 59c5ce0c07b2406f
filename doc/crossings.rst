.. ===========================================================================
.. crossings.rst   block benches and the trimmed filter at the crossings
.. ===========================================================================

=================================
Claritytune Crossings Record
=================================

1. Runs
=======

Four crossings are now rows of the filter's own configuration, run by
every ``signoff run`` through the rows' ``at`` setting: ss at 85 C and ff at
-40 C, reached from ss_cold and ff_hot, and tt at 1.7 V and 1.9 V. At each
the trimmed cutoff must lie within 4.5% of 1 MHz, the selected code at
least 4 codes from either end of its range, and one code must move the
cutoff by at most 2%. Their figures are in the Claritytune Datasheet,
section 9. The records below are older and were not run again on the
present DAC, Cs and scale. The Claritytune Function Record of commit
91d2861 lists all four crossings as failed with no figure: each run of
``whole`` ran at the lowest priority beside a clean-clone CI run and was
stopped by signoff's 60-minute limit before it printed anything. The
function at those crossings was therefore not shown in that run.

``make crossings`` runs each block's shortest bench and the trimmed filter
at six crossings of the specification's ranges, defined in
``bench/crossings.toml``. The figures below come from one ``make
crossings`` on the working tree of commit 0adae06 (about 31 minutes of wall
time on 8 cores). They were copied from ``build/crossings/NAME.log``. The
four filter transconductors and their CMFB blocks ran extracted (capacitance
only) and every other block from its schematic. The MOS share of Cs was
raised by 3.5% after this run (Claritytune Design Notes, note 2.31), which
moves every trimmed cutoff up by about that much. The trimmed bench alone
was then run again at the six crossings on commit 60408fa (``signoff sim
bench/crossings.toml trimmed``), and its figures are in the second table of
section 2. The block benches were not run again.

The crossings are listed in the following table.

============================  =======  ======  ======  ========  ========
Crossing                      Process  Supply  Temp.   R         C
============================  =======  ======  ======  ========  ========
x_ss_cold                     ss       1.7 V   -40 C   high      high
x_ss_hot                      ss       1.7 V   85 C    high      high
x_ff_hot_low_supply           ff       1.7 V   85 C    low       low
x_ff_cold                     ff       1.9 V   -40 C   low       low
x_ss_low_passives             ss       1.7 V   -40 C   low       low
x_ff_high_passives            ff       1.9 V   85 C    high      high
============================  =======  ======  ======  ========  ========

``bench/crossings.toml`` also holds x_tt_low_supply and x_tt_high_supply
(tt at 1.7 V and 1.9 V, 27 C, nominal passives). ``make crossings-function``
runs the whole circuit at x_ss_hot, x_ff_cold and these two, and writes the
Claritytune Function Record.

2. Trimmed filter
=================

The selected code and the trimmed figures are listed in the following
table. The code must stay within 2 to 61 and the cutoff within 0.95 to
1.05 MHz. The noise is printed for reference, since the specification
states it at typical process only.

============================  ====  ==========  ==========  ===========  =========
Crossing                      Code  f3dB (MHz)  Gm dev (%)  Noise (uV)   Result
============================  ====  ==========  ==========  ===========  =========
x_ss_cold                     37    0.979       6.86        144.4        met
x_ss_hot                      55    0.968       4.08        146.9        met
x_ff_hot_low_supply           25    0.951       1.03        217.6        met
x_ff_cold                     7     1.002       1.93        259.6        met
x_ss_low_passives             10    0.985       0.71        259.5        met
x_ff_high_passives            41    0.989       4.36        150.7        met
============================  ====  ==========  ==========  ===========  =========

The trimmed bench on commit 60408fa, with the larger MOS share of Cs, gave
the figures in the following table.

============================  ====  ==========  ==========  ===========  =========
Crossing                      Code  f3dB (MHz)  Gm dev (%)  Noise (uV)   Result
============================  ====  ==========  ==========  ===========  =========
x_ss_cold                     39    1.009       7.37        138.7        met
x_ss_hot                      57    0.993       4.54        142.3        met
x_ff_hot_low_supply           26    0.971       1.05        211.4        met
x_ff_cold                     10    1.048       2.38        236.6        met
x_ss_low_passives             14    1.025       1.30        238.5        met
x_ff_high_passives            43    1.021       4.97        144.6        met
============================  ====  ==========  ==========  ===========  =========

Every crossing meets the cutoff within the code range in both runs. The run
of commit 4d7638d had railed the code at four crossings and missed the
cutoff at five, and the changes that closed them are notes 2.26 to 2.31 of
the Claritytune Design Notes. The narrowest margin is now x_ff_cold at
1.048 MHz, where the MOS share step of note 2.31, about 1% more than the
trimmed cutoffs ask for, adds to the low MIM corner. x_ss_hot selects code
57 of the 61 allowed.

Before the trim range was widened, four changes to the bias were tried on
plain ngspice decks of the cell with the bias and the DAC, and none was
kept. A bias core in stronger inversion (1/4 and 4/4) and a constant-gm
core on the threshold difference of a long and a short device are described
in note 2.25. A core with the body of its degenerated device on its source
left the spread of Gm over C at a fixed code at 2.15:1, and a core at the
current density of the direct pair (1.5/4 and 6/4) raised the rise of V_B
from -40 C to 85 C only from 1.44 to 1.54 times and left the spread at
2.22:1, against 2.14:1 for the bias that was kept.

3. Block benches
================

The block figures are listed in the following table. The project's rows
are a guide here, since they are held at the sign-off corners only.

====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====
Crossing              Gm dev  loss    sat.    V_B     gm      master  CMFB    shift.  integ.  start
                      (%)     (%)     (mV)    err.%   ratio%  cm (V)  PM      PM      PM      (us)
====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====
x_ss_cold             5.89    0.89    141.2   0.83    -0.07   1.285   91.1    69.0    69.5    0.96
x_ss_hot              0.85    2.03    130.2   0.38    -0.09   1.307   98.0    65.9    71.3    1.02
x_ff_hot_low_supply   0.52    3.23    124.4   0.25    -0.14   1.338   116.6   62.0    58.3    0.87
x_ff_cold             4.33    0.60    175.5   0.19    -0.05   1.314   88.6    65.1    61.9    0.83
x_ss_low_passives     1.53    1.24    152.3   0.86    -0.16   1.278   93.4    61.4    60.1    0.82
x_ff_high_passives    0.92    0.74    198.1   -0.05   -0.03   1.336   90.6    69.5    71.8    1.05
====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====

The Cs packet error of ``integrator_cal`` was 0.26%, 0.26%, 0.50%, 0.52%,
0.50% and 0.23% in the order of the table, so it exceeded 0.5% at x_ff_cold.
Its offset shift stayed between 0.26% and 0.30%. The overlap capacitance of
the MOS share of Cs was the cause (Claritytune Design Notes, note 2.34).
After the share was redrawn, ``signoff sim bench/crossings.toml
integrator_cal`` gave 0.364% at x_ff_cold and 0.331% at
x_ff_hot_low_supply, and ``signoff sim signoff/claritytune.toml
integrator_cal`` gave 0.269%, 0.091% and 0.313% at tt, ss_cold and ff_hot
(working tree of commit 1a25a5f with the change). The other crossings and
the trimmed bench were not run again after that change, which lowers Cs by
about 0.15%. The node common mode was 1.300 V at every crossing. The ``gm_cell``
bench runs at code 32, so its Gm deviation differs from the trimmed figure
at the selected code.

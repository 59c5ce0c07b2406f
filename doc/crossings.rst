.. ===========================================================================
.. crossings.rst   block benches and the trimmed filter at the crossings
.. ===========================================================================

=================================
Claritytune Crossings Record
=================================

1. Runs
=======

``make crossings`` runs each block's shortest bench and the trimmed filter
at six crossings of the specification's ranges, defined in
``bench/crossings.toml``. The figures below come from one ``make
crossings`` on the working tree of commit 4d7638d (19 min 21 s of wall time
on 8 cores). They were copied from ``build/crossings/NAME.log``. The four
filter transconductors and their CMFB blocks ran extracted (capacitance
only) and every other block from its schematic.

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

2. Trimmed filter
=================

The selected code and the trimmed figures are listed in the following
table. The code must stay within 2 to 61 and the cutoff within 0.95 to
1.05 MHz.

============================  ====  ==========  ==========  ===========  =========
Crossing                      Code  f3dB (MHz)  Gm dev (%)  Noise (uV)   Result
============================  ====  ==========  ==========  ===========  =========
x_ss_cold                     39    0.977       6.24        146.6        met
x_ss_hot                      63    0.812       0.86        171.5        missed
x_ff_hot_low_supply           38    0.935       1.06        173.4        missed
x_ff_cold                     0     1.104       3.04        219.5        missed
x_ss_low_passives             0     1.094       1.61        221.0        missed
x_ff_high_passives            63    0.873       2.34        171.5        missed
============================  ====  ==========  ==========  ===========  =========

Four crossings rail the code. V_B rises 1.42 times from -40 C to 85 C while
1/K_N of the cells rises about 2.06 times, and V_B follows R only as about
R^-0.6, so the code climbs at hot with high passives and falls to 0 at cold
with low passives (Claritytune Design Notes, note 2.25). At
x_ff_hot_low_supply the code is inside its range, but the cell's node loss
is 12.7% of Gm (``gm_cell``), because the PMOS loads leave saturation at
1.7 V and 85 C on ff, and the filter's nodes lose what the master at its
virtual ground does not. These misses stand in the pending list.

3. Block benches
================

The block figures are listed in the following table. The project's rows
are a guide here, since they are held at the sign-off corners
only.

====================  ======  ======  ======  ======  ======  ======  ======  ======  =====
Crossing              Gm dev  loss    sat.    V_B     gm      CMFB    shift.  integ.  start
                      (%)     (%)     (mV)    err.%   ratio%  PM      PM      PM      (us)
====================  ======  ======  ======  ======  ======  ======  ======  ======  =====
x_ss_cold             5.80    0.89    140.8   0.79    -0.07   97.4    70.7    69.5    0.96
x_ss_hot              0.81    4.38    131.3   0.42    -0.18   102.1   66.5    71.3    1.02
x_ff_hot_low_supply   1.02    12.67   125.6   0.44    -0.45   127.7   57.8    58.3    0.87
x_ff_cold             2.79    0.55    175.3   0.32    -0.04   89.6    62.7    61.9    0.83
x_ss_low_passives     1.48    1.69    151.9   0.83    -0.17   118.6   63.4    60.1    0.82
x_ff_high_passives    0.37    0.77    200.1   0.01    -0.03   89.9    66.5    71.8    1.05
====================  ======  ======  ======  ======  ======  ======  ======  ======  =====

The Cs packet error of ``integrator_cal`` was 0.26%, 0.26%, 0.50%, 0.52%,
0.50% and 0.23% in the order of the table, so it exceeds 0.5% at x_ff_cold.
Its offset shift stayed between 0.26% and 0.30%. The node common mode was
1.300 V at every crossing.

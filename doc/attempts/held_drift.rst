.. ===========================================================================
.. held_drift.rst   bias attempts on the held-code cutoff drift
.. ===========================================================================

======================================
Claritytune Held-Code Drift Attempts
======================================

1. Design
=========

The search selects the trim code once, at the temperature of power-up or of
a retune, and the code is then held. The cutoff at the held code then
follows the cell's Gm over temperature. Row held_drift takes the larger of
``|f_held - f_cal| / f_cal`` over the step to each other end of -40 to 85 C,
per degree, and asks for at most 0.25 %/C at tt, ss_cold and ff_hot (row
held_drift_stretch, 0.1 %/C).

The cell's Gm follows V_B only as Gm = A + B V_B, and about half of it does
not tune (Claritytune Design Notes, note 2.26). B follows K_N of the offset
pair, so the held cutoff stays flat only if V_B rises about as fast as
1/K_N, about 2.06 times from -40 to 85 C. The first bias core ran in
moderate inversion, and V_B at a fixed code rose only 1.52 times over that
span at tt (0.1939 V to 0.2942 V at code 34). A constant-gm core gives
I = 2 (1 - 1/sqrt(K))^2 / (K_N' (W/L) R^2) only in strong inversion, and
both usable poly resistors of the PDK rise with temperature, so no
resistor combination can make up the missing slope. The attempts below
therefore change the inversion level of the current that V_B is made from.

2. Runs
=======

Every figure comes from ``signoff sim`` on the working tree with the
attempt in place. The drawn core ``gm_core`` is simulated from its
extraction (capacitance only) and every other block from its schematic.
The trimmed figures come from the following command::

    signoff sim signoff/claritytune.toml trimmed --corner CORNER --samples 0

and the block figures from ``signoff sim signoff/claritytune.toml BENCH
--corner CORNER`` for the benches gm_cell, dac, master_slave, startup,
cmfb_loop and shifter_loop. At tt the trimmed bench also runs tt at 27 C
and 85 C for the noise row. The baseline is the bias of commit 582c925.

3. Attempts
===========

The held cutoffs of the trimmed bench at tt and the held_drift figure at
the three corners are listed in the following table. The drift to each
end is computed from the printed cutoffs.

=========  ====  ========  ========  ========  ========  ========  ========  ========  =======  =======
Attempt    Code  f_cal     f_held    f_held    -40 C     85 C      tt        ss_cold   ff_hot   Kept
           (tt)  (MHz)     -40 C     85 C      end       end       (%/C)     (%/C)     (%/C)
                           (MHz)     (MHz)     (%/C)     (%/C)
=========  ====  ========  ========  ========  ========  ========  ========  ========  =======  =======
Baseline   34    1.0302    1.2340    0.9067    0.295     0.207     0.2951    0.2026    0.3101
1          34    1.0301    1.1295    0.9304    0.144     0.167     0.1670    not run   not run  no
2          33    1.0134    1.1063    0.9470    0.137     0.113     0.1368    0.0847    0.1696   no
3          34    1.0285    1.1433    0.9661    0.167     0.105     0.1666    0.0982    0.1968   yes
=========  ====  ========  ========  ========  ========  ========  ========  ========  =======  =======

3.1 Main core in strong inversion
---------------------------------

The core devices went from 4/4 and 16/4 to 1/8 and 4/8, which puts M1 at
0.34 to 0.71 V of saturation voltage over the corners and temperatures,
and the core resistor from 57 um to 180.3 um to keep 5 uA at tt. The cascode-gate sink was moved onto a 4/4
diode of its own, because a mirror of the new M1 fell into triode at cf at
ff_hot. V_B at code 34 then rose 1.78 times from -40 to 85 C, and the held
drift at tt fell to 0.167 %/C. The held cutoff at 1.7 V, however, fell by
6.1% (1.7% before), and by 9.1% at tt and 85 C (2.6% before). M2 needs pb above the
overdrive of M1, while the pfet_01v8 diode held pb at 0.55 V, so M2 sat
at 0.27 V of drain against 0.26 V of saturation voltage at 1.8 V and in
triode at 1.7 V. The attempt was reverted.

3.2 Main core in strong inversion with a low-threshold mirror
-------------------------------------------------------------

Every PMOS on pb became pfet_01v8_lvt of the same size, which lifts pb to
about 1.07 V at tt, the core resistor became 184.6 um and the cascode-gate
resistor 213 um, because the core current now falls further at ss_cold and
the quad's margin had dropped to 110 mV. The supply shift at tt returned
to 2.0%. The drift fell at every corner, since the tails, which set A,
followed 1/K_N as well as V_B. The same tails are 12% smaller at ss_cold,
and the search there selected code 46, where the offset pair runs short of
range. The Gm deviation of the extracted core at that code was 10.62%
against at most 10% (row gm_deviation), so the attempt was reverted. The
noise at tt had also risen from 178.2 to 186.1 uVrms at 85 C.

3.3 Second core in strong inversion for the DAC alone
------------------------------------------------------

The main core and every tail, shifter sink and cascode gate are as in the
baseline. A second constant-gm core with the devices, resistor length and
low-threshold mirror of the second attempt, and a start-up of its own,
drives only the DAC's reference (ib0), and its resistor is 185 um so that
V_B at tt and 27 C is unchanged (0.2453 V at code 34). V_B at a fixed code
then rises 1.90 times from -40 to 85 C at tt, so B V_B follows 1/K_N while
A keeps its old slope, and the drift falls less than in the second attempt
but the cell works at the baseline's point at every corner. At ss_cold the
search selects code 44 where it selected 40, for about the same V_B, and
the Gm deviation there is 7.32% against 7.57% before. At ss, 1.7 V and
85 C (the trimmed bench's ss_cold run at 85 C) the code falls from 58 to
52. The attempt was kept.

The held supply shift at ff_hot rose from 5.10% to 7.03%. At 1.7 V and
85 C on ff the drain of XV4 sits only 68 mV above its saturation voltage,
and V_B at code 24 moves by 5.8% from 1.7 to 1.9 V against 1.9% on the
main core (bias and DAC operating point, plain ngspice). A wider mirror
on vp would lower it. The second core adds 10.0 uA to the supply current
at tt (same operating point), and it starts on the 10 us and the 0.1 us
ramps of the start-up testbench at the three corners, within 2% of its
final current at most 0.31 us after the fast ramp ends (a copy of that
testbench reading the second core's resistor).

The other figures of the kept attempt and the baseline are listed in the
following table.

================================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                                            tt           tt           ss_cold      ss_cold      ff_hot       ff_hot
                                                  baseline     kept         baseline     kept         baseline     kept
================================================  ===========  ===========  ===========  ===========  ===========  ===========
Trimmed code                                      34           34           40           44           26           24
Trimmed cutoff (MHz)                              1.0302       1.0285       1.0231       1.0100       1.0233       1.0238
Gm deviation, extracted core (%)                  0.460        0.445        7.566        7.315        1.314        1.314
Held supply shift (%)                             1.699        1.928        2.518        2.938        5.098        7.027
Output noise at 27 C (uVrms)                      176.1        176.5
Output noise at 85 C (uVrms)                      178.2        180.7
V_B at code 32, ``dac`` (V)                       0.2323       0.2317       0.1508       0.1344       0.3399       0.3672
Unit cell Gm deviation at code 32 (%)             0.203        0.195        5.89         5.49         0.69         0.15
Quad saturation margin (mV)                       178.9        178.9        141.2        141.0        227.0        227.3
Start-up settling (us)                            0.96         0.90         0.96         0.91         0.91         0.86
Shifter loop phase margin (deg)                   82.5         82.5         82.7         82.0         82.6         83.6
================================================  ===========  ===========  ===========  ===========  ===========  ===========

The CMFB loop margin (91.1 to 98.5 deg), gm_ratio (-0.04% to -0.08%),
master_common_mode (1.285 to 1.384 V), vcm_level (1.300 V) and
dac_vb_error (0.05% to 0.96%) stay within their rows at the three corners.
The DAC step at ss_cold is 11% smaller than before, so the hold of the
filter's shifter gate was run too (``pg_hold``). The hold step is 0.0169,
0.0213 and 0.0123 DAC steps and the droop 0.0008, 0.0025 and 0.0086 steps
at tt, ss_cold and ff_hot (rows hold_step and hold_droop).

4. Outcome
==========

The third attempt is kept. It meets held_drift at the three corners and
the stretch at ss_cold, and misses the stretch at tt (0.167 %/C) and
ff_hot (0.197 %/C), where the cold end still gains 11% and 25% of cutoff.
What is left is the slope of A, which the tails set, and a bias that also
moved the tails (second attempt) traded it for the Gm deviation at
ss_cold. A retune in service remains the answer for the stretch.

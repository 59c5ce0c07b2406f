.. ===========================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ===========================================================================

==========================
Claritytune Design Notes
==========================

1. Scope
========

Each note records a failure met while the design was brought up, with its
cause and the fix. Notes 2.1 to 2.10 come from the first cut at the typical
corner. Notes 2.11 onwards come from the repairs of the corners and the
drawn core, and notes 2.35 onwards from the retune in service and the
drift of the held code. Figures are schematic figures from the run that
each note names (``signoff sim`` of the named bench at the named corner)
unless a note says that they are extracted.

2. Failures and fixes
=====================

2.1 Blocks drew no bias current
-------------------------------

The first operating point of the unit-cell testbench (``gm_cell``) showed
every tail and mirror off. Each block's input diode had been drawn on an
inner net instead of its ``ibias`` port, so the bias block drove open pins.
The diode is now drawn on the port itself in every block.

2.2 CMFB tail out of saturation
-------------------------------

In the same run the CMFB tail sat 0.14 V under the supply. The node
followers put the error amplifier's inputs near 0.55 V, and the kit's
``pfet_01v8`` needs about 1.1 V of gate drive at these currents, so the pair's
source rose almost to the rail. The pair is now ``pfet_01v8_lvt``, which
leaves about 0.55 V across the tail.

2.3 Bias current and cascode gate off target
---------------------------------------------

The constant-gm bias first gave 3.8 uA instead of 5 uA, and the cascode gate
stood at 1.65 V. The bias resistor was shortened from 66 um to 57 um, and the
low-threshold device of the cascode stack was widened from 1 um to 4 um,
which brought ``vcasn`` to 1.51 V with the quad drains at 0.80 V.

2.4 Linearizing resistor
------------------------

The square-law solver (``make sizing``) fits theta = 0.012 /V for the quad at
L = 8 to 9 um and asks for about 270 Ohm. On transistors the flattest Gm came
from a much larger triode resistance: over a +/-150 mV sweep at code 32 the
deviation was 1.12% with M5/M6 at 2/1, 0.50% at 5/1, 0.80% at 8/1 and 1.27%
at 30/1 (``gm_cell`` runs). The offset pair works near moderate inversion,
which the solver's model leaves out. The cell uses 5/1.

2.5 Comparator decided on its own last state
---------------------------------------------

The first StrongARM drove its SR latch straight from the latch nodes. The
latch's load then depended on the previous decision, and a 10 mV input gave
the same answer for either sign (``strongarm`` bench). Inverters now buffer
the latch nodes into a NOR SR latch.

2.6 Cs delivers more than Cs Vref per cycle
-------------------------------------------

The master's current keeps the integrator's output ramping, so the summing
node is still about 1.6 mV off virtual ground when phi2 ends and every Cs
packet carries about 3% too much charge (``integrator_cal``:
packet_error_pct = 2.95, threshold_pct = 3.36). The calibration therefore
sets Gm high, and the first trimmed run gave 1.055 MHz at code 46. The C1
and C2 unit was raised from 0.75 pF to 0.79 pF, which gave 1.000 MHz at the
same code. After the noise changes of 2.8 the search selects code 45 and the
cutoff was 1.013 MHz, so the unit is now 0.80 pF (1.002 MHz at code 45, the
trimmed filter deck at tt). Because the error follows the OTA's bandwidth,
this only centred tt. The larger unit was removed when the packet error was
fixed at its cause (note 2.17): C1 and C2 are now 12 and 4 units of the
0.4 pF unit of Cs and Ch, the values that the filter equations give.

2.7 Offset of the chopped integrator at the strobe
--------------------------------------------------

Chopping cancels the OTA offset in the integrated charge, but at the strobe
the summing node still sits at the offset, and that appears at the output. A
planted 5 mV offset moves the threshold by 0.33% of Gm (``integrator_cal``).
The input pair is 20/1 to keep the real offset near 1 mV.

2.8 Output noise over the limit
-------------------------------

The first trimmed run gave 215 uVrms at tt. A per-device breakdown of the
``.noise`` run at code 46 put 37% of the power in the level shifters, most of
it from the shifter's current sink, whose noise reaches the offset pair
through 1/gm of the follower. The sink moved from 8/2 to 6/4.7 (0.25 V
overdrive, 28 um2), and the fixed PMOS loads from 32/9 to 14/9, which raises
their overdrive to 0.3 V and lowers their thermal noise while keeping 0.2 V of
margin to the output. The estimate fell to 185 uVrms at code 46 and the node
loss of one cell rose from 1.06% to 1.15% of Gm (``gm_cell``).

2.9 Start-up figure read through a branch current
-------------------------------------------------

The start-up bench first read the bias through a 0 V source in series with
one output's diode load. At ss and -40 C that current kept drifting by 2%
over 17 us while every node voltage, the diode's included, held to five
digits, so the drift came from the solver's step and not from the circuit.
The bench now reads the core current across the bias resistor, which settles
in 0.93 us at ss_cold. The start-up pull-down of su was also made stronger
(8/0.5), so the start-up device is firmly off once the core runs.

2.10 Testbench faults
---------------------

Two testbench faults stopped runs without any fault in the circuit. In the
``whole`` deck a ``>`` inside a ``let`` line of the control block is taken by
ngspice as an output redirect, so the code was decoded with ``gt``. The HD3
measurement then stopped on a transient whose printed time points repeated,
because breakpoints closer than the printed digits round to one time. The
tone and settling measurements now drop repeated time points, keep the last
value, and still fail on time that runs backwards (``tests/test_measure.py``).

2.11 Calibration transient spent its time in the delay chain
-------------------------------------------------------------

One calibration transient of the first cut took 36,818 time points, and
33,500 of them fell within 10 ns after a clock edge. Each phase of the phase
generator timed its gap through nine ``dlygate4sd3`` cells, so every clock
edge rippled through 36 gate stages. Two ``clkdlybuf4s50`` cells per phase
now give a gap of 1.05 ns at tt, 0.84 ns at ff_hot and 1.49 ns at ss_cold
(``bench/phase_gen.sp``, plain ngspice). The trimmed bench also calibrates
on the calibration path alone (bias, DAC, calibration block and the eight
filter shifters on pg and ns), because the filter does not set the code.
The calibration at tt now takes 27,056 time points and 148 s of transient
analysis (``trimmed`` at tt), and the whole bench at tt takes 4 min 38 s of
CPU time instead of 12 min 36 s.

2.12 The kit's delay gate stops the ss model
--------------------------------------------

At ss and -40 C the ``pfet_01v8_hvt`` of W = 0.42 um and L = 0.5 um inside
``dlygate4sd3`` is rejected by the model check with Pclm < 0, and ngspice
abandons the run (``bench/phase_gen.sp`` at ss_cold). The delay cells that
replaced it use only L = 0.15 um devices. The same model bin of
``pfet_01v8`` (W 0.42 to 0.55 um) fails above about L = 19 um, which is why
the bias start-up pull-up is now 0.42/16 instead of 0.42/20 (note 2.15).

2.13 The node common mode followed the supply
----------------------------------------------

vcm was a divider at 0.72 vdd (1.23 V at 1.7 V, 1.37 V at 1.9 V), while the
reference and the input sit at 1.30 V. vcm is now the midpoint of the
reference pins through two 200 kOhm ``res_high_po``, so it is 1.300 V at
every corner (``dac`` bench, row vcm_level). The divider draws 0.25 uA from
the pins, which Cs and the master both see, so it cancels in the trim.

2.14 The quad at the edge of saturation
---------------------------------------

The cascode gate was two gate-source drops above ground and left M1 only
36 mV above its saturation voltage at ff_hot with a 1.4 V input. It is now
vcm less a replica of M1's gate-source drop, plus an I R drop, plus a
replica of the cascode's drop, so the quad's drains sit one I R above its
source and follow vcm and both thresholds. The cascodes were widened from
4/1 to 16/1 to keep vcasn under the pull-up's limit at 1.7 V. The worst
margin of the quad over an input common mode of 1.2 to 1.4 V is 176 mV at
tt, 138 mV at ss_cold and 224 mV at ff_hot (``gm_cell``, row
quad_saturation_margin).

2.15 No bias operating point at ss
----------------------------------

A DC operating point of the bias aborted at ss with Pclm < 0 on the 0.42/20
start-up pull-up (note 2.12). The pull-up is now 0.42/16, which draws 0.50
to 0.93 uA over the corners, and the bias converges at every corner and
crossing that was run.

2.16 The DAC replica off its levels
-----------------------------------

The replica follower's gate sat at vdd less a gate-source drop (0.94 V at
ss_cold), so its sink was in triode and V_B came out 24% above the DAC's
I R. A two-stage buffer now holds the top of the V_B resistor at vcm and
sources the DAC current. Its inputs then sat near 1.1 V, above what the old
replica amplifier could take while pgo stays at the shifters' PMOS gate
level (0.41 V at ss_cold), so the amplifier now mirrors its pair's currents
out. V_B at code 32 is within 0.35% (tt), 0.79% (ss_cold) and 0.17%
(ff_hot) of I R (``dac``, row dac_vb_error), and the replica loop keeps
56 to 71 degrees of margin.

2.17 Cs packet error fixed at the summing node
-----------------------------------------------

Switches alone cannot cancel a steady summing-node residual e, because any
network between the pins, vss and the summing nodes delivers
Cs (vref - k e) with k of at least one half. Far more OTA bandwidth would
need about 600 MHz of unity-gain frequency for 0.3%. The Cs bottom plates
now sit on source followers (nfet 40/0.5, body on source, 25 uA) whose gates
take vcm during phi1 and the summing node during phi2, so each packet is
Cs (ref - vcm) whatever the residual and the follower's offset are. The
sampling PMOS was widened to w = 10, because w = 2 left the sample 2.6%
short at ss_cold, and the Miller capacitor is one 0.4 pF unit for phase
margin once Cs no longer loads the summing nodes. The bench's reference
pins are 1 kOhm with 1 nF, the stated source, because 10 pF left a 2.2%
difference between the sampled pin and its average. The packet error is
0.43% at tt, 0.28% at ss_cold and 0.48% at ff_hot (``integrator_cal``, row
integrator_packet_error, with the MOS share of note 2.18). Before the
change it was 2.95%, -3.01% and 4.08%.

2.18 Capacitors track over the MIM corner
-----------------------------------------

C2 holds the 0.5 pF ADC input and about 0.47 pF of gates, drains and wire
beside 1.6 pF of MIM, so with Cs all MIM the MIM corner (+13% and -12%)
moved the cutoff by about 2.6%. Cs is now 11 MIM units and a MOS share of
about 1.3 pF (two ``nfet_01v8_lvt`` 13/8 per side, gate on the top plate and
channel on the bottom plate), 23% of Cs, which matches the non-MIM share of
C1 and C2. A 10/8 device of this kind measured 0.517 pF at tt, 0.502 pF at
ss_cold and 0.526 pF at ff_hot at 0.5 V (plain ngspice), while a MIM unit
moved from 0.400 pF to 0.452 pF and 0.351 pF. Cs, C1, C2 and Ch use one
0.4 pF unit.

2.19 Master against filter mismatch
-----------------------------------

With a DAC of its own, the master's Gm differed from a filter cell's by
3.24% sigma over 10 samples at tt (``master_slave --samples 10``). Most of
it came from the replica loop amplifier's offset (-7 to +9 mV on V_B) and
the DAC's I R (about 1.5%). The master's shifters now hang on the filter's
DAC and replica, which carries half a unit less during the search, so both
terms are common and cancel in the trim. The sigma fell to 0.83% (range
-2.58% to +0.26%, same bench).

2.20 Drawn devices in other model bins
--------------------------------------

The kit's models are binned by width. The layout first split every device
above 7 um, and single devices then carried 4 to 18% different current, so
the extracted Gm was 11% below the schematic at ss_cold. Fingers now stay
in their schematic bin. The quad's halves of 1.75 um could not, so each quad
device of ``gm_cell`` is now written as two parallel 1.75 um devices in the
schematic too, and the master and the drawn cells use the same devices.

2.21 CMFB resistor width
------------------------

Magic's generator draws ``res_high_po`` only at the kit's widths, so the
CMFB averaging resistors went from w = 1, l = 150 to w = 1.41, l = 212
(47.96 kOhm in both cases at tt), drawn as five segments.

2.22 The integrator held its power-up state
-------------------------------------------

Half of each integrator output sink was a fixed 7.5 uA, and the CMFB set
only the other half. At power-up the outputs are tied to the summing nodes
through the Ch reset switches, and those nodes come up low, where the input
pair has no tail current and the second-stage PMOS are off. The fixed half
then held the outputs, the summing nodes and the master's outputs near
0.52 V until the first Ch reset ended at 6.75 us, and at ss, 1.7 V, -40 C
with low passives every bit after the first was decided on a railed
integrator. The CMFB now sets the whole sink, so at a low common mode the
sink turns off and the master's loads lift the nodes. The summing nodes now
sit at 1.22 to 1.35 V through the start-up reset (probe deck at that
crossing, plain ngspice).

2.23 Gm compressed at ss and -40 C
----------------------------------

At ss and -40 C the offset pair runs out of range at the large V_B that the
search selects, and the drawn core's Gm deviation reached 10.3% at code 56.
The width of M5/M6 barely moved it (7.80% to 7.86% for widths of 2.5 to
10 um at code 46, schematic cell). A wider follower M7 (3/4 instead of
0.5/4) sits nearer weak inversion and gives M5/M6 less gate drive, which
raises Gm per code by about 16% and flattens the curve (8.83% to 6.47% on
the schematic core at ss_cold).

2.24 Extracted wiring on the filter nodes
-----------------------------------------

The extracted core adds about 120 fF per side on n1 and 145 fF on n2,
against the 20 fF that the schematic estimate carried, and the trimmed
cutoff on the extracted core fell to 0.967 to 0.983 MHz. This wiring is
non-MIM capacitance like the gates and the ADC input, so it was counted into
the MOS share of Cs (two 14.3/8 devices a side instead of two 13/8), which
brought the cutoff to 0.977 to 1.010 MHz (signoff run of commit 4555241).
The wiring alone asks for about 1.5% more Cs. The step taken was 2.5%,
chosen from the trimmed cutoff of the run before, so about 1% of it centres
the cutoff rather than follows from the extracted capacitance.

2.25 The trim code drifts with temperature
------------------------------------------

V_B at code 32 rises from 0.163 V to 0.231 V between -40 C and 85 C at tt
(``dac``), a factor of 1.42, while 1/K_N of the cells rises about 2.06
times, so the selected code climbs with temperature and rails at 63 at ss,
1.7 V, 85 C (the Claritytune Crossings Record). A bias core in stronger
inversion (XM1 1/4, XM2 4/4) raised V_B(85 C) / V_B(27 C) only from 1.16 to
1.20 and was reverted. A second constant-gm core built on the threshold
difference of a long and a short device gave the needed slope (V_B at code
32 from 0.109 V to 0.245 V) and brought the code at ss, 1.7 V, 85 C back to
48 (0.990 MHz), but it widened the spread across process, and ff, 1.9 V,
-40 C then railed at code 0 (1.235 MHz). It was reverted too. The
temperature drift is now covered by the trim range (note 2.26), and the
bias attempts are listed in the Claritytune Crossings Record.

2.26 The trim code railed at four crossings
-------------------------------------------

A sweep of the unit cell's small-signal Gm against V_B at the nine corners
and crossings (plain ngspice decks on the cell, bias and DAC) showed that Gm
follows V_B only as Gm = A + B V_B, with A about 15 uS at tt. The degenerated
offset pair carries so little of the tail at the selected V_B that about
half of Gm does not tune, so the 2.6:1 span of V_B (base of 40 units) gave
only 1.5:1 in Gm, while the crossings ask for 2.1:1 at a fixed code. The
code railed at 63 at ss, 85 C with high passives and at 0 at -40 C with low
passives. The DAC's base is now the half unit alone and each unit is 2.5
times larger (V_B resistor 69 kOhm), so V_B spans 5 mV to 0.45 V at tt
(``dac`` at codes 0 and 63). Because Gm moves little per unit at small V_B,
one code is still 1.3% to 1.9% of Gm at the sign-off corners.

2.27 Master output common mode off by 0.16 V
--------------------------------------------

With the wider trim range the search at ss, 1.7 V, -40 C with low passives
decided every bit the same way and ended at code 0 (0.914 MHz). A probe of
the calibration path showed the summing nodes at 0.93 to 1.15 V during
integration. An operating point of one cell under its own CMFB put its
output common mode at 1.139 V there, with the CMFB's error pair fully
switched. The tail mirror's ratio moved from 3.44 to 3.74 over the corners,
because a 17.5 um tail and a 5 um diode sit in different model bins, and
the CMFB's controlled share (about 1.1 uA) could not make up the
difference. The diode, the tail and the load diode's sink are now built of
one 1.25/4 unit. The new row master_common_mode holds the master's output
common mode under its own CMFB within 1.2 to 1.4 V (``master_slave``).

The unit mirror took away the extra tail that ss, -40 C had drawn by
accident, and the number of units sets a trade that the trimmed runs
showed. With 7 units of 2.5/4 (17.5 uA) the Gm deviation at ss_cold was
9.09%. With 8 units (20 uA) it was 5.28%, but the output noise at tt rose
from 180 to 192 uVrms (27 C), both crossings at -40 C with low passives
selected code 0 because the Gm left at V_B = 0 rose with the tail, and the
node loss at ff, 1.7 V, 85 C rose to 6.2% (``trimmed`` on the extracted
core and ``gm_cell``). A schematic ``.noise`` at tt put 44% of the noise
power in the direct pair, whose gm grows with the tail while the
calibration holds Gm, 18% in the loads and 11% in the shifters' sinks. The
tail is now 15 units of 1.25/4 (18.75 uA), which gave 7.0% to 7.5% at the
Gm that ss_cold selects and codes of about 3 and 7 at those two crossings
(``gm_cell`` decks).

2.28 PMOS loads out of saturation at 1.7 V and 85 C
----------------------------------------------------

At ff, 1.7 V, 85 C with low passives the cell's node loss was 12.5% of Gm,
because the loads had 0.383 V of saturation voltage against the 0.4 V left
under the 1.3 V common mode, and the trimmed cutoff fell to 0.935 MHz. The
loads are now 30/9 instead of 14/9, with their diode and the follower's
source scaled to keep the currents, and the loss there is 3.9% (``gm_cell``
deck at code 23). The loads' noise share is their thermal noise, which
grows only with the square root of their width, and 24/9 loads had moved
the noise at tt and 27 C from 179.2 to 180.35 uVrms (``trimmed``, extracted
core).

2.29 The vcm buffer peaked at small DAC currents
-------------------------------------------------

With the common mode mended, the calibration path at the same crossing
still found the master larger than the reference at code 4 and smaller at
code 9 (integrator slope at a forced code). The DAC's vcm buffer sources
the whole DAC current, which the smaller base cut to 0.2 uA at code 0, and
its loop peaked by 10.8 dB at code 9 (``dac`` at that code), so V_B rang at
every clock edge. A 4 uA bleed from the top of the V_B resistor keeps the
buffer at 4 to 10.5 uA, and its peaking is under 1.1 dB at every code and
corner tried. The integrator slope then rises monotonically with the code.

2.30 The DAC's bits sat in four model bins
------------------------------------------

The first signoff run on the wider range put the codes at tt and ss_cold
at 31 and the cutoff 2% low, and one mismatch sample fell to 0.944 MHz.
The steps into codes 16 and 32 were 14.6 and 15.9 mV against 4.7 mV
elsewhere (``dac`` at those codes), because the bit devices of 1 to 32 um
sat in four model bins and the widest carried about 1.5 times more current
per um. Every bit is now built of repeated instances of one 1/4 unit, and
the steps are equal within 0.1 mV. The DAC is common to the master and the
filter, so its mismatch cancels in the trim.

2.31 The longer core added wiring to the filter nodes
-----------------------------------------------------

With the 30/9 loads and the 15-unit tails the drawn core grew from 420 to
585 um, and its extracted wiring on the filter nodes grew from 119 to 215 fF
(n1p) and from 134 to 234 fF (outp), with 15 to 25 fF more of load
junctions. The clean-clone CI run of commit 0adae06 then put the trimmed
cutoff at 0.975, 0.979 and 0.981 MHz (tt, ss_cold, ff_hot) and two of ten
mismatch samples under 0.95 MHz (0.928 and 0.943). The added non-MIM
capacitance raises sqrt(C1 C2) by about 3.5% (C1 about 5.4 pF and C2 about
2.6 pF per side), and the MOS share of Cs, which matches that share over
the MIM corner, was raised by the same 0.21 pF (two 16.2/8 devices a side
instead of two 14.3/8). This step follows from the extracted capacitance,
not from the trimmed cutoff.

2.32 The model's code ran four codes high
-----------------------------------------

The first model bench at tt selected code 37 where the trimmed transistor
run selects 33 (``signoff sim`` of ``model`` on the working tree of commit
ba64572). The model took the integrator testbench's threshold, 6.10% of Gm,
as the loop's balance against the Cs built (6.20 pF). That threshold is
measured against the master stand-in of ``integrator_cal``, whose Gm is
fclk times 11 MIM units and a MOS share typed as 1.48 pF, while the MOS share
built is now about 1.80 pF (note 2.31). The stand-in's Cs is 5.88 pF, so
against the Cs built the balance sits 0.58% high, not 6.10%, and the model
had put its target 5.5% too high. The testbench now prints the stand-in's
Cs, the model balances against it, and the next model bench selected code
34 (balance at 34.2). The packet error row was not affected,
because it is taken against the Cs built.

2.33 The model's noise read twice the transistors'
---------------------------------------------------

The first model bench at tt gave 381 uVrms of output noise against 180.6
uVrms from ``trimmed``. The cell's noise deck held the outputs through 1 kOhm
resistors to the common mode, and their own noise current, about 4 pA per
root hertz, is several times the cell's, so the input-referred density was
mostly the resistors'. The resistors are now noiseless (noisy=0), which
leaves the cell, its CMFB and its bias, and the model gave 176.9 uVrms in
the next run (``signoff sim`` of ``model`` at tt on the working tree of
commit ba64572).

2.34 The MOS share of Cs added uncounted overlap charge
-------------------------------------------------------

At ff, 1.9 V, -40 C with low passives the Cs packet error reached 0.52%
(``make crossings``), and it followed low passives more than process or
temperature, so a fixed charge was suspected. A charge probe on every device
terminal at the top plates and summing nodes of ``integrator_cal`` showed
about 3 fC per packet above the Cs built times the sampled reference, and
1.95 fC of it came from the MOS share of Cs. The testbench counts that share
by its intrinsic gate capacitance, while the gate overlap onto source and
drain, which sit on the bottom plate, also lies between the plates. At
16.2/8 the overlap was about 8.7 fF a device, 17 fF a side. The share is now
drawn 8.1/16, the same gate area in the same model bin, which halves the
overlap. The packet error fell to 0.364% at that crossing and to 0.269%,
0.091% and 0.313% at tt, ss_cold and ff_hot, the offset shift and the
integrator's phase margin did not move, and the charge that Cs delivers
fell by about 0.15% (0.03% in cs_pf, which counts the intrinsic part). The
remaining fixed charge, about 1.4 fC, is the switches' junction and overlap
capacitance on the top plates.

2.35 The held gate's droop was the simulator's gmin
---------------------------------------------------

The first ``pg_hold`` runs read a rising droop of 1.15 mV over 1 ms at
ss_cold and code 8, 0.60 of its 1.90 mV DAC step against at most 0.5, and
1.04 and 0.90 mV at tt and ff_hot. At -40 C the junctions' own leakage is
far under 1 fA, yet every junction on pgf showed a conductance of exactly
1 pS. That is the simulator's gmin across each junction, which carries 1 pA
per volt of reverse bias. The three PMOS junctions on pgf see vdd - pgf and
the three NMOS junctions see pgf, so about 3 pA flowed into the 2.4 pF of
the held node. The droop did not move when the DAC went to code 0 or 63,
so the channel of the open switch played no part. The testbench now sets
gmin to 1e-15 S, and the droop is at most 0.0096 DAC step (ff_hot, where
the junctions' leakage at 85 C shows). The default reltol resolved the
opening step, about 0.05 mV, only to some 20 uV, so the testbench also
sets reltol to 1e-5.

2.36 The replica loop's margin at the ends of the code range
------------------------------------------------------------

With the four filter cells behind the closed hold, ``shifter_loop`` at code
32 gave 82.5, 82.7 and 82.6 deg (tt, ss_cold, ff_hot) against 65.0, 69.0 and
61.9 deg with every cell on pg, since the hold capacitor adds to the 2.3 pF
at the amplifier output. The row is taken at code 32 only. Swept over the
code (``--at code=N``), the loop with every cell on pg had 27.2 and 44.1 deg
at codes 0 and 8 at tt and 19.8 and 38.5 deg at ff_hot, where the crossover
rises to 6.7 and 8.1 MHz toward the amplifier's mirror poles. At code 63
at ff_hot the replica's diode carries about 20 nA and its pole falls near
the crossover (25.9 deg). With the closed hold the worst margin over codes 0 to
63 is 50.9 deg (ff_hot, code 0). The switch's resistance takes part, because
its zero with the hold capacitor adds phase at the crossover. With the
switch at l=0.5 or l=2 the worst margin was 48.2 or 40.8 deg, so the switch
stays at 0.84/1.

A retune opens the hold, and the loop then loses the hold capacitor and the
filter's gates. The margin with the hold open is 12.2 and 32.3 deg at codes
0 and 8 at ff_hot, 20.7 and 39.1 deg at tt and 44.2 deg at code 16 at
ff_hot, so the search of a retune can ring at its low trial codes. The fix
belongs in the trim DAC's compensation and is not yet made. A 10 kOhm
resistor in series with five 0.4 pF units at the amplifier output, added in
a copy of the testbench with the hold open, gave at least 61.3 deg over
codes 8 to 56 at the three corners, and 44.5 and 40.8 deg at codes 0 and 63
at ff_hot.

2.37 Waking the calibration path kicked the running bias
-------------------------------------------------------

The first retune in ``whole`` at tt (``signoff sim`` on the working tree of
commit 429f288) moved the held pgf by only 0.3 mV while the search walked
the DAC, yet the shifters' sink line ns rose by 10.7 mV. A copy of the
testbench that saved the bias lines showed why. In the cycle after hold
rose, power_down fell and the bias lines of the master (through
``bias_switch``) and of the integrator (through its own series switch)
closed again. While they were open, the bias's PMOS outputs that feed them
had fallen into triode with their drains near vdd. Closing them swung those
drains by about 1 V and pulled on the gate line pb that every PMOS output
of the bias shares. pb fell by 20 mV, and ns, the filter cells' bias diodes
and the DAC's unit current rose by 7 to 11 mV for about 1 us, which moves
the filter's V_B by several DAC steps for that time. At done the same
happened in reverse, and the master's cascodes, switching with its tail,
kicked the shared cascode gate vcasn by up to 330 mV. Both switches now
steer the line's current into a diode at the block's level while powered
down, so the bias outputs never leave saturation. With that alone the
filter's V_B still moved 0.70 mV (0.099 DAC step, ``whole`` at tt on a
working tree between commits 582c925 and 7029397, with the reference pins
then at 100 Ohm and 10 pF), in a spike of under 0.1 us as
the master's cascodes kicked vcasn by 55 mV with 2 pF on it and ns rose by
0.4 mV. Copies of the testbench to 46 us at tt, saving the bias lines, gave
a V_B move of 0.67 mV with 2 pF on vcasn, 0.49 mV with 6 pF, 0.35 mV with
6 pF and 2 pF on ns, and 0.35 mV with a further 2 pF from pb to vdd. vcasn
now carries 6 pF and ns 2 pF of MIM.

2.38 The master saw the average of the reference pins
-----------------------------------------------------

Cs draws its charge from each reference pin at the start of phi1 and samples
the pin at the end of phi1, after the pin has recovered. The master takes the
same pin through its input chopper and so integrates the pin's average, which
lies lower by the source resistance times the average current of Cs (about
1.2 uA). The search then selects a Gm that is too high by the ratio of the
two. With 10 pF per pin the error grows with the source resistance, and at
100 Ohm it already takes the packet error over its limit. The figures at tt
are listed in the following table (``integrator_cal`` with ``--at`` on
r_source and c_pin, and ``trimmed`` with its pins set to each source, both
schematic). The balance is the code at which the integrator's output at the
strobe crosses zero, interpolated between the last two trials of the search.

================  ===========  ==========  =============  ====  ============  Source per pin    ref_pct (%)  packet (%)  threshold (%)  code  cutoff (MHz)  balance
================  ===========  ==========  =============  ====  ============  =======
1 kOhm, 10 pF     2.44         2.34        8.14           35    1.0499        35.06
100 Ohm, 10 pF    0.29         0.58        6.23           34    1.0302        34.04
30 Ohm, 10 pF     0.08         0.41        6.07
1 kOhm, 1 nF      -0.03        0.27        5.93           33    1.0116        33.86
================  ===========  ==========  =============  ====  ============  =======

A sampled master input was simulated as a fix. Per pin, a capacitor Cr
sampled the pin in phi1 through a switch of the style of the Cs switch and
shared its charge with a hold capacitor Cm in phi2, and the hold node took
the place of the pin at the input chopper. The hold nodes settle to the
end-of-phi1 value of the pins within a few cycles, and with a stand-in master
that reads them directly the packet error was -0.10%, 0.22% and 0.21% with
1 kOhm and 10 pF, 100 Ohm and 10 pF, and 1 kOhm and 1 nF (Cr and Cm of
10 units per side). The transistor master does not read the hold nodes
directly. Its gates hold about 100 fF differential (an AC analysis of the
master of ``master_slave`` at tt), and each reversal of the input chopper
moves about 19 fC per side between the gates and the hold nodes. The hold
nodes are isolated from the pins for the rest of that phi1 and recover only
by the share of Cr in each phi2, so the master sees less than the reference
after every reversal, and the reversal in the middle of each bit falls inside
the integration. In the calibration with 1 kOhm and 10 pF the held reference
dropped by 9.2% at the reversal and halved in each cycle with 10 units per
capacitor, and dropped by 2.4% with 40 units. Over the first bit the master
saw 1.72% and 0.56% less than the pins' end-of-phi1 value, and the trimmed
filter balanced at 34.80 (code 34, 1.0302 MHz) and 33.92 (code 33,
1.0116 MHz). These runs were ``signoff sim`` of ``integrator_cal`` and
``trimmed`` at tt on a copy of the working tree of commit 4e29f45 with the
sampler added, and a transient of its calibration deck to 9.5 us for the hold
nodes.

A hold that takes only end-of-phi1 samples keeps the reversal's loss for at
least the rest of that phi1. At 100 mV the loss is then at least about 25 fF
divided by the hold capacitance per side, so 0.1% needs about 25 pF per side.
The 40-unit trial already holds seven times the MIM of Cs and still lost
0.56%. The sampler was therefore not placed in the calibration path, and
the reference pins are stated with their source instead: at most 1 kOhm
with at least 1 nF to vss, so that the pin barely moves within a cycle, or
at most 30 Ohm with
at least 10 pF, so that the pin's average lies within R times 1.2 uA of
its sampled value. Every testbench runs the first at its weak end.

2.39 The replica loop leaned on the hold capacitor
---------------------------------------------------

``shifter_loop`` now takes the loop gain at codes 0, 32 and 63, each with
the hold closed and with the hold driven high, and prints the case before
each phase margin. Every case is listed in the bench's post command, so a
case that gives no loop file fails the bench. The margins before and after
the fix are listed in the following table, in degrees (``signoff sim`` of
``shifter_loop``, ``dac``, ``master_slave``, ``gm_cell`` and ``pg_hold`` at
each corner, commit 70827cf before and commit f1a201a after).

=========  ======  ===============  ===============  ===============
Corner     Hold    Code 0           Code 32          Code 63
                   before / after   before / after   before / after
=========  ======  ===============  ===============  ===============
tt         closed  57.9 / 88.6      82.5 / 94.2      75.7 / 87.0
tt         open    20.7 / 76.6      62.4 / 96.7      49.8 / 85.3
ss_cold    closed  63.8 / 92.2      82.7 / 95.4      83.0 / 92.3
ss_cold    open    31.0 / 85.0      66.9 / 99.1      68.0 / 93.9
ff_hot     closed  50.9 / 84.8      82.6 / 92.6      51.9 / 67.4
ff_hot     open    12.2 / 69.6      58.9 / 94.1      24.2 / 59.9
=========  ======  ===============  ===============  ===============

The two ends fail for different reasons. At code 0 the replica's follower
carries under 1 uA (0.75 uA at ff_hot), so the source node of the replica is
a high impedance and a change of pg moves rep by 3.2 times as much, against
0.74 times at code 63. The crossover is then at its highest. The amplifier's
output pole was set by the DAC's own 2.3 pF together with the hold's 2.4 pF
behind the closed switch. With the hold open the crossover at code 0 rose
from 6.3 to 9.0 MHz (ff_hot), where the two mirror poles near 12 to 14 MHz
and the follower's source pole near 16 MHz leave 12.2 deg. At code 63 the
replica's diode carries 28 nA at ff_hot, and its pole on rep falls to
0.8 MHz. The hold-open crossover of 1.04 MHz lay above it.

The compensation at pgo is now sized for the loop alone. The two 24 x 24 um
MIM units stay on pgo, and five more sit behind a 10 kOhm poly resistor,
8.2 pF in all. The crossover at code 63 falls to 0.45 MHz (ff_hot, hold
open), under the diode's pole. The resistor and the five units put a zero
near 2.6 MHz, which adds phase at code 0, where the crossover is 5.8 MHz. At
code 32 the hold's capacitor now lowers the crossover by 25% instead of 45%
(ff_hot). Swept over 20 codes from 0 to 63 at the three corners in a copy of
the testbench, the worst margin is 59.9 deg (ff_hot, code 63, hold open). At
the crossing of ff, 1.9 V and -40 C with low passives the diode carries
13 nA at code 63, and the margin there is 51.9 deg with the hold open,
against 14.4 deg before.

The five 0.4 pF units behind 10 kOhm of note 2.36 had given 44.5 and
40.8 deg at codes 0 and 63 (ff_hot, hold open). In the copy of the
testbench, six units on pgo without the resistor gave 52.2 and 50.9 deg at
those codes. Two units on pgo and four behind the resistor gave 55.3 deg at
ff_hot but 46.9 deg at the cold ff crossing, so a fifth unit was added. A
second replica shifter in parallel doubles the diode's current at code 63
and gained about 7.5 deg there, but its follower's gate loads vbp, and the
vcm buffer's peaking (``dac`` at tt) rose from -0.002 to 2.0 dB, so it was
not kept.

The loop is slower. With the hold closed the crossover at code 32 fell from
1.82 to 0.85 MHz (tt). In a copy of the testbench with the loop closed, a
code step from 32 to 48 (ff_hot, hold closed) moves pg by 178 mV and settles
to 1% in 1.14 us against 0.48 us, and a step of one code at code 34 (tt,
hold closed) settles to 1% in 0.98 us against 0.37 us. With the hold open
the steps no longer ring, and the overshoot fell from 74% to 2% at the step
from 1 to 0 and from 80% to 11% at the step from 62 to 63 (ff_hot). The
calibration at tt (``trimmed`` with ``--samples 0``, schematic core)
selected code 34 at 1.0302 MHz both before and after, and the integrator's
difference at each strobe moved by at most 3.0 mV. At the balance near code
34, where one code is about 43 mV, it moved by 0.14 mV.

The whole circuit at tt (``whole`` with ``--samples 0``) selected code 36 at
power-up and 34 in the retune before the fix, and 36 and 33 after it. The
retune's trial of code 34 left -1.28 mV on the integrator before and
-1.16 mV after, and the comparator's threshold lies between the two, so the
bit was kept before and dropped after. The balance there lies within 0.03
code of the step between 33 and 34, and the slower settling moved it by
0.003 code. Supply current (446.6 and 446.7 uA), calibration time (21.17 us)
and HD3 (-88.3 and -86.8 dBc) stay within their rows. The row retune_vb_move
reads 2.55 steps before and 2.54 steps after, against at most 0.1, so it
fails with or without this change. In that retune ns moves by 10.7 mV and
pgf by 1.3 mV.

The other figures of the five benches do not move (commit e302608 before).
They are listed in the following table, equal before and after except where
two values are given.

==========================  =================  ==========  =================
Figure                      tt                 ss_cold     ff_hot
==========================  =================  ==========  =================
dac.vb_error_pct            0.2698             0.8282      0.0692
dac.vcm_v                   1.300              1.300       1.300
dac.buffer_peak_db          -0.0017            -0.0032     0.7930 / 0.7929
master_slave.gm_ratio_pct   -0.0513            -0.0747     -0.0441
master_slave.master_cm_v    1.311              1.285       1.379
gm_cell.gm_dev_pct          0.2034             5.8917      0.6914
gm_cell.sat_margin_mv       178.9              141.2       227.0
pg_hold.hold_step_steps     0.0168             0.0183      0.0137
pg_hold.hold_droop_steps    0.00078 / 0.00082  0.00216     0.00956 / 0.00958
==========================  =================  ==========  =================

After the DAC gained its own bias core (note 2.40), V_B at code 63 at
ff_hot rose to about 0.72 V and the replica diode's pole fell to about
0.2 MHz. The clean-clone CI run of commit 022edb2 then gave 46.1 and
39.4 deg at code 63 at ff_hot with the hold closed and open, against the
row's 45 deg. Eleven units behind the resistor, 15 pF in all, give 58.5 and
55.6 deg there, and the six cases stay above 55 deg at tt, ss_cold and
ff_hot and at the crossings of ff with -40 C, with high passives and with
1.7 V at 85 C (``signoff sim`` of ``shifter_loop`` on a copy with the
change, and of ``bench/crossings.toml`` for the crossings).

The larger compensation slows the loop's first settling after power-up.
In the clean-clone CI run of commit 986d346, ``trimmed`` at ss_cold, whose
calibration deck then released reset at the end of the supply ramp,
selected code 31 (0.851 MHz). Code 31 after a first trial of 32 is the mark
of a wrong first bit: the DAC's output had not yet slewed its 15 pF to the
level of code 32 when the first bit was decided, 16 cycles after release.
The power-up order of the datasheet already waits 7 us after the reference
pins rise, for the pins' own source, and ``whole`` runs it. The calibration
deck of ``trimmed`` now runs the same order, and the datasheet states that
the wait also covers the DAC's settling. A retune starts from the running
loop and needs no wait.

2.40 The held code let the cutoff drift 0.31 %/C
------------------------------------------------

With the code held from calibration, the cutoff at tt moved from 1.0302 MHz
(code 34) to 1.234 MHz at -40 C and 0.907 MHz at 85 C, 0.295 %/C, and the
drift was 0.203 and 0.310 %/C at ss_cold and ff_hot against at most
0.25 %/C (row held_drift, ``trimmed``, extracted core). The tuned part of
Gm, B V_B, follows K_N of the offset pair, but the bias core ran in moderate inversion, so V_B at a fixed code
rose only 1.52 times from -40 to 85 C against about 2.06 times for 1/K_N.

Three changes to the bias were tried, and the Claritytune Held-Code Drift
Attempts records each with its runs. A main core in strong inversion (1/8
and 4/8) cut the drift at tt to 0.167 %/C, but M2 fell into triode at
1.7 V and the held supply shift rose from 1.7% to 6.1%. The same core with
a low-threshold mirror on pb gave 0.137, 0.085 and 0.170 %/C at tt,
ss_cold and ff_hot, but its tails are 12% smaller at ss_cold, where the
search then selected code 46 and the extracted core's Gm deviation reached
10.62% (row gm_deviation). Both were reverted.

The main core is now unchanged, and a second constant-gm core in strong
inversion (1/8 and 4/8 with a low-threshold mirror and a start-up of its
own) drives the DAC's reference alone. V_B at a fixed code now rises 1.90
times from -40 to 85 C, while every tail keeps its old point. The held
drift is 0.167, 0.098 and 0.197 %/C at tt, ss_cold and ff_hot, with codes
34, 44 and 24, cutoffs of 1.0285, 1.0100 and 1.0238 MHz, Gm deviations of
0.45%, 7.32% and 1.31% and an output noise at tt of 176.5 and 180.7 uVrms
at 27 C and 85 C (``trimmed``, extracted core). V_B at code 32 is 0.2317, 0.1344 and
0.3672 V (``dac``), so the code at ss_cold rises from 40 to 44 for about
the same V_B, and the Gm deviation there falls from 7.57% to 7.32%. The
held supply shift at ff_hot rose from 5.10% to 7.03%, because the second
core's mirror sits 68 mV above its saturation voltage at 1.7 V and 85 C on
ff, and the second core adds 10.0 uA of supply current at tt.
The stretch of 0.1 %/C is met at ss_cold only, because A, about half of
Gm, keeps the slope that the main core gives the tails.

2.41 Output noise over the stretch row
--------------------------------------

The output noise was 181.0 uVrms at 27 C and 180.7 uVrms at 85 C (tt,
clean-clone CI run of commit 0cbd7cf) against the 150 uVrms stretch row. A
per-device ``.noise`` breakdown of the filter at 85 C (plain deck, schematic
core, code 33) put 72% of the noise power in the cells and 28% in the level
shifters, and under 0.1% in the CMFBs and the bias. C, Gm and Cs were
therefore scaled together, cells and shifters alike, by about
(180.7 / 147)^2 = 1.51, for 147 uVrms with 2% of noise margin.

The units set the scale. Each quad device is now three 1.75/8 units
instead of two (K_N of 82.5 uA/V2), and the cell's bias diode, the load
diode's sink and the tail are 6, 6 and 23 units of 1.25/4 fed with 7.5 uA
(bias outputs ib2 to ib5 and ib8, 18/4 instead of 12/4). The tail of 23
units (28.75 uA) follows Cs, which grew 1.54 times. The loads, the load
diode and the cascodes grew 1.5 times in their own model bins. M5/M6
became two 6/1.6 devices a side and M7P two 3.73/9, because a single
device of 1.5 times the width falls in the next bin. The trim devices MK
went from 2/4 to 3/4, which is the bin of their CMFB diode XMCD (4/4), so
the CMFB's ratio now gives 1.65 uA a cell at its old 2.2 uA balance.

The shifters were first scaled by 1.5, but no split of the diode (8/1.5)
and the sink (6/4.7) stays in the replica's model bins, and V_B fell 3.95%
under the DAC's I R (``dac`` at tt, row dac_vb_error). Every shifter device
is now two copies of the replica's, V_B is 0.27% over I R, and the
shifters draw 16 uA each instead of 8 uA.

C1 and C2 were sized from the new bench ``node_capacitance``, which drives
the n1 pair and the n2 pair of the biquad and of a bare extracted gm_core
at code 32 and reads the susceptance. The core gives the non-MIM part and
the biquad less the core gives the MIM built. The ADC input counts into
n2. The figures at tt are listed in the following table, in pF per side,
before (12 and 4 units, the bench on commit 0034ef3) and after (19 and 7
units).

==================  ================  ================
Node                before            after
==================  ================  ================
C1 total            5.276             8.182
C1 non-MIM          0.477 (9.0%)      0.584 (7.1%)
C2 total            2.803             4.223
C2 non-MIM          1.204 (42.9%)     1.423 (33.7%)
MOS share of Cs     26.0%             20.4%
==================  ================  ================

C1 is 19 units and C2 7 units, so C1 / C2 is 1.94 (1.88 before) and
sqrt(C1 C2) grew 1.53 times. The ADC input does not scale, so C2 holds 7
units where the scale alone gives 6. Cs is 19 MIM units and a MOS share of
two 8.73/16 devices a side, 1.94 pF or 20.4% of Cs, with no surplus. The
old share of 29% was about 3 points above what C1 and C2 asked for. The
MIM count of Cs was chosen with C1's for the cutoff: Cs / sqrt(C1 C2),
with the Q that C1 and C2 give, is within 0.4% of its old value less the
1% by which the old cutoff sat high. ``integrator_cal`` measures the Cs
built at 9.541 pF at tt.

The calibration path followed. Ch is 8 units (3.2 pF), so the integrator's
swing per packet stays as it was. The Cs bottom-plate followers are 60/0.5
at 37.5 uA, and the sampling and dump switches are 1.5 times wider. With
the old switches the dump left 0.67 mV on the top plates at ss_cold, and
the packet error there was -0.83% against at most 0.5%. The calibration
path draws 138 uA at tt (``integrator_cal``), against 108 uA before, and
its own current did not need a cut.

The figures before and after are listed in the following table, for tt,
ss_cold and ff_hot where three are given. The figures before are those of
the clean-clone CI run of commit 0cbd7cf, of notes 2.34 and 2.39, and of
``integrator_cal`` at tt on commit 0034ef3 (offset shift). The
figures after come from ``signoff sim`` of each bench with ``--samples 0``
on the extracted core, and ``whole`` ran before the switches of Cs were
widened.

=======================================  ===================  ===================
Figure                                   before               after
=======================================  ===================  ===================
trimmed, code (tt, ss_cold, ff_hot)      33, 44, 24           36, 48, 25
trimmed, cutoff in MHz                   1.0100, 1.0101,      1.0276, 1.0226,
                                         1.0238               1.0098
trimmed, Gm deviation in %               0.30, 7.32, 1.31     0.78, 8.69, 1.39
trimmed, noise at 27 C and 85 C, uVrms   181.0, 180.7         138.5, 140.5
trimmed, held drift at tt in %/C         0.171                0.142
whole, supply current at tt in uA        456.5                631.6
whole, HD3 at tt in dBc                  -86.7                -95.9
whole, code B less code C at tt          3                    2
gm_cell, Gm deviation in %               0.20, 5.89, 0.69     0.20, 5.86, 0.17
gm_cell, saturation margin in mV         178.9, 141.2, 227.0  178.7, 141.0, 227.0
integrator_cal, packet error in %        0.27, 0.09, 0.31     0.09, -0.10, 0.19
integrator_cal, offset shift at tt in %  0.29                 0.27
dac, V_B against I R in %                0.27, 0.83, 0.07     0.27, 0.96, 0.05
master_slave, Gm ratio in %              -0.05, -0.07, -0.04  -0.08, -0.11, -0.06
master_slave, master common mode in V    1.311, 1.285, 1.379  1.268, 1.246, 1.336
=======================================  ===================  ===================

The supply current rose by 175 uA in the calibration window, and the
filtering window draws 451.9 uA. The noise fell by more than the square
root of the scale. The selected code rose by three at tt and by four at
ss_cold, where the Gm deviation of the extracted core rose from 7.32% to
8.69%. The cutoff at tt sits 2.8% high at code 36. The run before the
switches were widened selected code 35 and 1.0077 MHz there, with a packet
error of -0.17% against 0.09% after. The drawn core is 719 um
wide (585 um before), with 16 tail units in the quad rows on both sides of
the common-centroid array, and the core configuration passes DRC, LVS and
``core_gm``, whose worst Gm deviation is 7.60% (ss_cold).

2.42 One code moved the cutoff 2.4% at ff_hot
---------------------------------------------

The cutoff moved by one code at the selected code was read from plain AC
runs of the trimmed filter at the next code (run folders of ``signoff sim``
of ``trimmed`` on commit 0034ef3, schematic with the extracted core). It was
1.86% at tt (code 33), 1.33% at ss_cold (code 44) and 2.36% at ff_hot (code
24), 1.36% at ss, 85 C (code 51) and 1.38% at ff, 1.9 V, -40 C (code 11).
The step does not follow 1/(code + 0.5) with one slope. Gm follows V_B with
a slope of about 0.15 at low V_B and -40 C, and of 0.6 to 0.8 at mid codes
and 85 C, so the largest step sits at mid codes and high temperature, not at
the lowest code. The DAC's unit was first set to 0.78 of its old I R with
a base of eight units (commit 304010f), which gave 1.86% at ff_hot before
the scale of note 2.41 and 2.09% after it (``signoff sim`` of ``trimmed``
on commit 366def5), where the scaled cell's Gm follows V_B more steeply and
the crossing at ss, 85 C selected code 62 of 63. The unit is now 0.73 of its
old I R (the V_B resistor from 69 to 50 kOhm) on a base of 17 units always
on, so V_B = (17.5 + code) I_u R and the code range spans 4.6 to 1 in V_B.
On commit de835d0, one code moves the cutoff 1.45% at tt (code 31), 1.02%
at ss_cold (code 48) and 1.88% at ff_hot (code 17), and the crossings at
ss, 85 C and ff, 1.9 V, -40 C select codes 58 and 5 with steps of 0.78% and
1.54% (``signoff sim`` of ``trimmed``, extracted core).

A finer unit cannot be bought with this 6-bit code. The range from the
crossing at ff, 1.9 V, -40 C to the one at ss, 85 C is 4.5 to 1 in V_B, and
with four codes kept at each end a linear DAC with a base leaves at most 55
codes for it. The replica's sink keeps only 29 mV above its saturation
voltage at ff_hot and code 32 (``dac``), so the top of the range cannot
rise much either. A seventh bit would halve the step at the cost of one
more bit of the search, 3 us of the 25 us calibration.

2.43 The half unit sat in another model bin
-------------------------------------------

The DAC's half unit, which a search removes so that the code is rounded,
was one w=0.5 device and carried 0.53 to 0.64 of a unit over the corners.
It is now two 1/4 units in series, in the bits' model bin, and carries
0.490, 0.499 and 0.481 of a unit at tt, ss_cold and ff_hot (plain deck of
the DAC at codes 32 and 33 with the half on and off, ``signoff sim`` at each
corner on the working tree of commit 0034ef3).

2.44 A retune's wake-up kicked the running filter's bias lines
--------------------------------------------------------------

With the DAC's unit at 0.78 of its old I R, the V_B move at a retune was
0.108 DAC steps at ss_cold against at most 0.1 (row retune_vb_move,
``signoff sim`` of ``whole`` on commit 304010f). A probe of the same run
cut at 46.5 us showed where it came from. At the first clock edges after the
calibration path wakes, the Cs followers' gate selection pulls vcm down by
up to 15.6 mV for tens of ns, the master's cascodes lift vcasn by 11 mV
within a nanosecond and by 20 mV for microseconds, and ns moves by 0.75 mV.
G1's V_B followed each edge by 0.15 to 0.34 mV. The held gate pgf moved
by 0.33 mV, but only as a slow drift. The filter now takes vcasn, vcm and ns
through low-passes of its own (300 um of 0.35 um high-resistance poly and
2 to 4 pF of MIM each, 0.55 to 1.1 us) inside the biquad. Only gates hang on
these lines, so no DC error arises. 4 of the 6 pF on vcasn moved from the
bias to the filter's side. In the next run the move was 0.198 mV, 0.062
steps, the glitch after hold fell from 0.20 to 0.012 mV, and the trimmed
figures at tt did not move (``signoff sim`` of ``whole`` at ss_cold and of
``trimmed`` at tt on commit 028f4df's circuits).

2.45 The MIM corner moves Q as well as f0
-----------------------------------------

After the scale the trimmed cutoff was 1.0221, 1.0156 and 1.0241 MHz at tt,
ss_cold and ff_hot (codes 38, 53 and 25) with the MOS share of Cs at the
mean non-MIM fraction of C1 and C2 (20.3%). The filter alone was run at
its code with the PDK's MIM corner changed from nominal to low and to high
(plain AC from the run folder of ``signoff sim`` of ``trimmed`` at tt on
commit 366def5, model files swapped in the corner header). One MIM unit
measured 0.3511, 0.3999 and 0.4519 pF, and the cutoff 1.1502, 1.0221 and
0.9141 MHz, so the cutoff moves by 0.909 and 0.913 of the MIM unit's move.
That is more than the MIM share of sqrt(C1 C2), about 0.85, because C2
holds the ADC input and C1 does not: C1 moves further than C2, so Q and
with it the -3 dB point move in the same direction as f0. Cs therefore
keeps the MIM fraction that the cutoff shows, not the nodes' capacitance
fractions: 21 MIM units and one 9.27/16 MOS device of about 1.03 pF per
side (89% MIM), where it was 19 units and 1.94 pF (80%). The total Cs fell
from 9.54 to 9.43 pF at tt. That total was not derived from the circuit: it
was set from the common offset of about +1.2% that the trimmed cutoffs of
the three corners showed after the MIM corner's part was taken out, so this
1.2% is centred by the capacitor, and its cause (the Cs that the filter's
measured capacitance asks for) is not yet known.


2.46 The retune's V_B move read the tone
----------------------------------------

The clean-clone run of commit c70d655 gave a V_B move of 0.121 DAC steps at
ff_hot against at most 0.1 (row retune_vb_move). The waveform showed G1's
V_B, read as the mean of its two shifters, swinging by about 0.9 mV peak
to peak at twice the tone's frequency before the request as well: the two
shifters' even-order residue does not cancel in the mean at ff_hot after
the scale. The bench's post script now takes every point, and the move
from code B to code C that sets one step, against the same tone phase in
the last period before the request. On the same waveforms the move is
0.033, 0.081 and 0.034 steps at tt, ss_cold and ff_hot, and the clean-clone
run of commit d39fd63 gave the same figures.

2.47 The model's HD3 lost the transistors' null
-----------------------------------------------

After the scale the transistor filter's HD3 is -102.0, -98.4 and
-108.7 dBc at 200, 100 and 50 mVpp (``model`` at tt, clean-clone run of
commit d39fd63), so 200 mVpp falls in a null, while the model, built on
the cell's static Gm curve at the selected code (fit within 0.26 ppm),
gives -88.3, -93.6 and -104.5 dBc. Row model_agreement misses its 3 dB at
13.7 dB and is pending. The cell's static curve cannot show the null, so a
nonlinearity that the filter adds and the cell testbench does not see,
such as the outputs' swing against the cascodes and loads, is the likely
cause. It was not run down in this work.

3. Cutoff budget
================

The cutoff error budget of the Claritytune Architecture (section 7) was
checked term by term at the three sign-off corners from the block benches of
the filter's ``signoff run`` in the clean-clone CI run of commit efd8a09
(extracted core). A positive term raises the trimmed cutoff. The packet
error raises the reference charge and so the selected Gm. A master under
the slave by x% leaves the filter x% high. The node loss lowers the cutoff
by about half its share of Gm. V_B against the DAC's I R is common to the
master and the filter and cancels. The quantization is half of one code
step in Gm at the selected code (plain-deck cell sweeps of the selected
code and the next one), so it has no sign. The terms are listed in the
following table, in percent.

======================================  =======  =======  =======
Term                                    tt       ss_cold  ff_hot
======================================  =======  =======  =======
Cs packet error (``integrator_cal``)    +0.40    +0.21    +0.47
Master under slave (``master_slave``)   +0.05    +0.07    +0.04
Node loss, half of ``gm_cell`` loss     -0.46    -0.44    -0.48
V_B against I R (``dac``)               0        0        0
Sum of the signed terms                 -0.01    -0.16    +0.03
Quantization, half a step               0.88     0.69     1.04
Trimmed cutoff error (``trimmed``)      +1.15    +0.87    +2.32
Remainder                               +1.16    +1.03    +2.29
======================================  =======  =======  =======

The remainders exceed the half step by 0.28%, 0.34% and 1.25%. A common
part of about +1% is the MOS share step of note 2.31, which was computed
from estimated totals of C1 and C2 and came out about 1% larger than the
trimmed cutoffs ask for. The further 1% at ff_hot is the MIM share term:
at the low MIM corner the MOS share, now 29% of Cs, weighs more in Cs than
the non-MIM share weighs in C1 and C2. The systematic terms that the
benches print sum to under 0.2%, the worst trimmed error at the sign-off
corners is 2.3% (ff_hot), and over the ten mismatch samples it was 2.9%
(1.029 MHz) in that run. The MOS share was not trimmed back to the cutoff, since that
would centre the cutoff by a capacitor rather than by its cause.

4. Open items
=============

The cutoff after trim, the crossings and the cutoff budget are recorded in
the Claritytune README and the Claritytune Crossings Record. The model and
its records are described in the Claritytune Model, and the datasheet in
the Claritytune Datasheet.

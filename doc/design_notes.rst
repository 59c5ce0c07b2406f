.. ===========================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ===========================================================================

==========================
Claritytune Design Notes
==========================

1. Scope
========

Each note records a failure met while the first cut was brought up at the
typical corner, with its cause and the fix. Figures are schematic figures at
tt (1.8 V, 27 C) from the run that each note names.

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
the spread of this term over the corners is still open.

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

3. Open items
=============

The cutoff after trim misses its limit at ss_cold and ff_hot and in two of
ten mismatch samples. The corners, the crossings run, the model, the layout
and three of the four planted faults are not built yet. Each stands in the
pending list with its figure.

.. ===========================================================================
.. model.rst   behavioural model of the filter and its calibration
.. ===========================================================================

=====================
Claritytune Model
=====================

1. Model
========

The model in ``model/`` is written in Python with numpy and scipy. It
describes the bias-offset cell, the biquad, the trim DAC, the calibration
loop and the output noise by their equations, and it takes every parameter
from block testbenches that its own command bench runs at the corner under
test. It predicts the selected code, the cutoff after trim, the Gm deviation,
the output noise and HD3 against amplitude and frequency. The one figure that
is compared with the transistors is HD3 of a 100 kHz tone at 200 mVpp, at
typical (row model_agreement, within 3 dB).

1.1 Cell
--------

Each device of the quad follows I = K vov^2 / (1 + theta vov), with the
overdrive smoothed into weak inversion. The offset pair's gates sit V_B lower
and its sources reach the shared source node through the triode devices M5
and M6, which follow I = K5 (2 vov7 vds - vds^2), so their small-signal
resistance is 1 / (2 K5 vov7). The shared node is solved so that the four
currents sum to the tail, and Iout = (I1 + I4) - (I2 + I3). With theta = 0
and no degeneration, Gm = 2 K V_B exactly.

K, theta, K5, vov7 and the tail are fitted twice. The first fit takes the DC
sweeps at codes 0, 13, 26, 39, 52 and 63 with their measured V_B, so Gm
against V_B follows the cell over the whole code range. The second starts
from the first and fits the sweep at the selected code alone, so the cubic
and fifth-order terms, which set HD3, come from that code.

1.2 Biquad
----------

With differential node voltages and per-side capacitances,
C1 dv1/dt = G1(vin) - G3a(v2) - g1 v1 and C2 dv2/dt = G2(v1) - G3b(v2) - g2 v2.
Each cell is its own small-signal Gm times the fitted cell curve, and carries
a feed-forward capacitance Cf from input to output, so G(s) = Gm + s Cf in
the small-signal limit (the excess phase is a lead of about 1.3 degrees at
1 MHz). Gm, Cf, the node loss g and the core's own node capacitance come from
the drawn core's admittances at the code. C1 and C2 add the MIM units of
``biquad.sp`` at the unit value that the kit gives at the corner, and C2 adds
the 0.5 pF ADC input. HD3 comes from the large-signal equations integrated
to steady state (DOP853, rtol 1e-12) and a coherent FFT of four periods.
Even-order terms, the CMFB and the excess phase are left out of the
large-signal equations.

1.3 Trim DAC and calibration
----------------------------

V_B is read at every code with half low (the filter) and high (the master
during the search). During the search the master's chord Gm at the 100 mV
reference is Iout(vref) / vref at its V_B. Each bit, the integrator holds
dout = dout0 + gain * 100 (Gm_master / (fclk Cs) - 1) at the strobe, where
dout0, gain and Cs are those of the integrator testbench's master stand-in.
The comparator keeps the trial bit when dout plus its offset and noise is
negative. Its systematic offset is read from a ramp on the StrongARM. Its
random offset is the kit's Vt matching of 4.75 mV um over the input pair's
area, and its noise is the pair's kT/C with the kit's 4.1 nm gate oxide plus
the kT/C of the Cs packets summed on Ch. The last two are estimates, because
the kit's mismatch is drawn only in signoff's sample runs and ngspice devices
are silent in transient.

1.4 Noise
---------

Each of the four filter cells adds its input-referred noise, as the cell
testbench's ``.noise`` gives it with the cell's CMFB and bias, at its own
input. G1 and G3a reach the output through the low-pass transfer, G2 and G3b
through the band-pass transfer, and the four add in power.

2. Parameters
=============

The block testbenches that the model bench runs are listed in the following
table. Each runs under the header and netlist of the bench's corner.

==================  ===============================================  ==========================
Deck                What it runs                                     Parameters
==================  ===============================================  ==========================
cell                cell, CMFB, bias and DAC of ``gm_cell``; DC      V_B at every code, Iout(Vin)
                    sweeps at six codes, operating points at 64      at six codes
cell_code           the same at the selected code                    Iout(Vin) at the code
integrator          ``integrator_cal`` as signoff runs it            dout0, gain, stand-in Cs,
                                                                     Cs built, packet error
comparator          StrongARM at 4 MHz on a -3 to +3 mV ramp         systematic offset
capacitor           one MIM unit, .ac                                unit capacitance
core                drawn core, nodes held, .ac from each of vin,    Gm, Cf, loss, node
                    n1 and n2                                        capacitance of each cell
noise               cell at the code, .noise                         input-referred density
hd3_200mvpp and     unclocked trimmed filter at the code, reltol     transistor HD3
two halvings        1e-7, fixed 2 ns step, four whole periods
==================  ===============================================  ==========================

3. Model bench
==============

The bench ``model`` runs at tt in every ``signoff run``. Its figures from
RUN are listed in the following table. The transistor column comes from the
same run, with the drawn core extracted (capacitance only) and every other
block from its schematic.

FIGURES

4. Records
==========

The records too long for CI read the parameters that a model bench run wrote
(``parameters.json``). ``make model-run`` runs the model bench at tt and then
``make model-records``, which writes ``build/records/``. Each record below is
a model figure.

RECORDS

5. Limits of the model
======================

The model leaves out even-order distortion, the CMFB loops and the excess
phase in its large-signal equations, so it gives no HD2 and its HD3 above
about 500 kHz is less certain than at 100 kHz. Its numerical floor is near
-120 dBc. The comparator's random offset and noise and the mismatch sigmas of
the spread record come from the kit's matching coefficient and kT/C, not from
simulation.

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
the clean-clone ``bash .ci/run`` of commit d0c8ff1 are listed in the
following table, beside the transistor figures of the same run. The
transistors ran with the drawn core extracted (capacitance only) and every
other block from its schematic.

==========================================  ===========  ==================
Figure                                      Model        Transistors
==========================================  ===========  ==================
Selected code                               34           33 (``trimmed``)
Cutoff at that code (MHz)                   1.0259       1.0115 at code 33
Gm deviation over +/-150 mV (%)             0.45         0.32 at code 33
Output noise, 1 kHz to 1 MHz (uVrms)        176.9        180.6 at code 33
HD3, 100 kHz, 200 mVpp (dBc)                -89.05       -88.34 at code 34
HD3, 100 mVpp (dBc)                         -94.68       -96.52 at code 34
HD3, 50 mVpp (dBc)                          -105.68      -107.55 at code 34
HD3 drop from 100 to 50 mVpp (dB)           11.0         11.0
==========================================  ===========  ==================

The model's HD3 is 0.71 dB above the transistors' at 200 mVpp (row
model_agreement, met), and the drop of 11.0 dB from 100 to 50 mVpp (row
model_hd3_floor, at least 9 dB) shows that the transistor run is clear of
the solver's floor. From 200 to 100 mVpp the drop is only 8.2 dB, in the
model too, because at these amplitudes the fifth-order term of the flattened
cell opposes the third. The model's balance code is 34.13, so its search
selects 34 where the transistor calibration selects 33. The second fit
leaves 0.24 ppm rms of the sweep's largest current, the first 0.14%. The
DAC's step is 7.03 mV with 0.31 of a step of worst integral nonlinearity,
the comparator's systematic offset is -0.06 mV, and the decision noise is
0.52 mV rms against about 18 mV for half a step.

4. Records
==========

The records too long for CI read the parameters that a model bench run wrote
(``parameters.json``). ``make model-run`` runs the model bench at tt and then
``make model-records``, which writes ``build/records/`` and the yield
record. Each record below is a model figure, from ``make model-records`` on
the model bench folder of the run of section 3.

HD3 against amplitude at 100 kHz and against frequency at 200 mVpp is
listed in the following table, in dBc.

=====================  ========  ========  ========  ========  ========  ========  ========
Amplitude (mVpp)       50        71        100       141       200       283       400
HD3 at 100 kHz         -105.7    -99.9     -94.7     -90.3     -89.1     -87.2     -65.1
Frequency (kHz)        10        20        50        100       200       500       1000
HD3 at 200 mVpp        -109.3    -103.3    -95.3     -89.1     -82.7     -78.5     -81.6
=====================  ========  ========  ========  ========  ========  ========  ========

Every point meets the specification's -40 dBc. HD3 rises steeply from
283 to 400 mVpp, where the cell's fifth-order term takes over.

The spread record draws the parameters' mismatch 1,000 times and runs the
search on each draw. Each draw moves the master's and each filter cell's V_B
through the quad's pair and its two shifters, the comparator's threshold, and
the integrator's OTA offset through the planted-offset sensitivity of
``integrator_cal``, all from the kit's Vt matching over the gate areas. Two
terms come from the sample runs of the bench ``matching`` at tt
(``bench/records.toml``), which ``make model-records`` runs first. Its
capacitor deck holds 200 replicas of C1, C2 and Cs as built, each unit
drawing the kit's own MIM mismatch, and gives the sigma of each capacitor
and of Cs / sqrt(C1 C2). Each draw takes C1, C2 and Cs apart, because Cs
moves only the code while C1 and C2 move the cutoff itself. Its cell deck holds 40 replicas of the cell, each fed
from its own bias line source, and gives the sigma of the tail mirror's
ratio. The Gm slope against tail current is read from one cell whose tail
node takes 2% more current from a bench source, and the product is drawn on
the master and on each filter cell independently. The figures, with the
share of draws within 5% and within 2% of 1 MHz, are in the Claritytune
Yield Record. Before these terms the record assumed 0.1% matching for each
capacitor and left the tail mirror out.

Over 400 targets across the code range and 20 searches each with the
decision noise, 98.4% of the 8,000 searches returned the noiseless code,
1.6% a neighbour, and none a code further away.

5. Limits of the model
======================

The model leaves out even-order distortion, the CMFB loops and the excess
phase in its large-signal equations, so it gives no HD2 and its HD3 above
about 500 kHz is less certain than at 100 kHz. Its numerical floor is near
-120 dBc. The comparator's random offset and noise and the V_B and OTA
sigmas of the spread record come from the kit's matching coefficient and
kT/C, not from simulation. The capacitor and tail terms come from sample
runs, but the tail term's Gm slope is taken at code 32 alone.

# Claritytune Datasheet

## 1. Description

Claritytune is a 1 MHz second-order gm-C low-pass filter IP on SKY130 for the
inductor-current telemetry channel of a power-management chip. It sits in
front of the chip's ADC, next to switching logic, runs from one 1.8 V supply
and tunes its own cutoff at power-up and whenever the system asks for a
retune. Its four transconductors are linearized bias-offset cells, in which
two triode MOS resistors degenerate the offset pair and a source follower
sets their gate drive, so Gm stays flat over the input range. A 6-bit
successive-approximation search weighs a master transconductor against a
switched-capacitor reference at 4 MHz and trims the offset voltage V_B of
every cell, so the cutoff lands within 5% of 1 MHz at every corner, at the
temperature of the search. After the search the calibration blocks are
powered down and the filter runs unclocked. A retune runs the same search
while the filter keeps filtering, with its V_B held on a capacitor.

## 2. Features

- -3 dB cutoff of 1 MHz within 5% just after a search, over process, 1.7 to
  1.9 V and -40 to 85 C
- Retune in service on request, 23 us at 4 MHz, with the filter's V_B held
- Maximally flat (Butterworth) second-order low-pass response, 0 dB DC gain
- HD3 at or below -40 dBc for a 100 kHz tone of 200 mVpp differential
- Output noise of about 143 uVrms from 1 kHz to 1 MHz at tt
- Calibration done 22 us after reset release with a 4 MHz clock
- Under 650 uA from the supply
- Drawn transconductor core of 719 x 106 um, DRC and LVS clean

With the code held, the cutoff drifts with temperature by the figure of
section 8, so the system must request a retune after a temperature change.

## 3. Block diagram

The filter path and the calibration path are shown below.

```
             +------+  n1   +------+  n2
 inp/inn ----| G1   |---+---| G2   |---+------------------- outp/outn (ADC)
             +------+   |   +------+   |
                       [C1] +------+  [C2]
                CMFB1 --+---| G3a  |---+   G3a and G3b share the input n2
                        |   +------+   |
                        |   +------+   |
                        +---| G3b  |<--+-- CMFB2
                            +------+
             +-------+  +------+  +-------+  +------------+  +-----------+
 refp/refn --| chop  |--| Gm   |--| chop  |--| integrator |--| StrongARM |-- cmp
             +-------+  +------+  +-------+  | Ch, chopped|  +-----------+
                 Cs switched at 4 MHz ------>| OTA        |
                                             +------------+
 clk, rst_n, retune --> [ cal_search ] --> code[5:0], done, hold
 code[5:0], half --> [ trim DAC and shifter replica ] --> pg --> V_B of Gm
                                                          |
                          hold --> [ switch, 2 pF ] ---> pgf --> V_B of G1,
                                                                G2, G3a, G3b
```

## 4. Pins

The pins and their levels are listed in the following table.

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | analog and logic supply |
| vss | supply | 0 V | ground |
| inp, inn | input | common mode 1.2 to 1.4 V, 200 mVpp differential full scale | filter input, driven from up to 1 kOhm per side |
| outp, outn | output | common mode 1.30 V | filter output into a buffered ADC input of 0.5 pF per side |
| refp, refn | input | 1.35 V and 1.25 V (100 mV differential around 1.30 V) | calibration reference, each from at most 1 kOhm with at least 1 nF to vss, or from at most 30 Ohm with at least 10 pF |
| vcm | input | 1.30 V within 20 mV | node common mode, from at most 1 kOhm; it drives gates only |
| clk | input | CMOS, 0 to vdd, 4 MHz within 0.5%, 50% duty | calibration clock, 1 ns edges from 50 Ohm |
| rst_n | input | CMOS, active low, from 100 Ohm | power-up search starts 16 clock cycles after release |
| retune | input | CMOS, active high, at least 2 clock periods | a rising edge after done starts a retune |
| done | output | CMOS | high when the code is held and no search runs |
| code[5:0] | output | CMOS | selected trim code |

The reference pins and the clock set the cutoff, which follows the clock
one for one. They must be applied during every search. A directly sampled
ADC needs its own driver, because a 0.5 pF sampling capacitor switched at
4 MHz would load the output node with 2 uS.

## 5. Operating conditions

The conditions over which every row of section 9 is held are listed in the
following table.

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Input common mode | 1.2 | 1.3 | 1.4 | V |
| Input amplitude, differential | | 200 | | mVpp |
| Calibration clock | 3.98 | 4 | 4.02 | MHz |
| Reference, differential | | 100 | | mV |
| Common-mode pin vcm | 1.28 | 1.30 | 1.32 | V |
| Output load per side | | 0.5 | | pF |

## 6. Power-up sequence

The supply comes first, then the reference pins and vcm, then the clock,
and rst_n is released last, at least 7 us after the reference pins rise.
The wait lets the pins settle within 0.1% (7 RC of their source with
1 kOhm and 1 nF) and the DAC's replica loop slew its compensation to the
first trial code. A release at the end of the supply ramp selected code 31
instead of 44 at ss_cold. The whole-circuit
testbench runs this order: the supply ramps from 0 to vdd in 2 us, the
reference pins and vcm rise from 0 to their levels between 2.0 and 2.2 us,
the clock starts at 2.5 us and rst_n is released at 9.5 us. Hold rst_n low
while the supply ramps.
After rst_n is released, the search waits 16 cycles for the bias, the level
shifters and the master's loops to settle, then decides one bit every 12
cycles (3 cycles with the integrator in reset, 4 integrating, 4 integrating
chopped, 1 strobe). done rises at cycle 88, 22 us after release at 4 MHz,
and the code is held. The master, the integrator and the comparator are
then powered down and the Cs phases stop. The clock may be stopped, but it
must run again for a retune. A reset at any time starts a new power-up
search, during which the filter follows the trial codes.

## 7. Retune

A retune finds the code again while the filter keeps filtering, for example
after the die temperature has moved. It is requested by a rising edge on
retune while done is high. The request is synchronised by two flip-flops,
and in the next cycle the search opens the hold switch alone and lowers
done, so the filter's shifter gate pgf keeps its voltage on the 2 pF hold
capacitor before the DAC moves. One cycle later the power-up sequence runs
as after a reset, with the calibration path powered up from the running
bias while the filter stays on the held pgf. When done rises, the new code
is set and the hold switch closes on the same edge, so the filter steps
once from the old code to the new one. From the rising edge of retune, done
rises on the 92nd clock edge, 23 us at 4 MHz.

The cases that the search handles are listed in the following table. Each
is a case of the self-checking search testbench (`logic`).

| Case | Behaviour |
|---|---|
| retune rises while done is high | retune as above |
| retune rises while a search runs | ignored and not stored; done rises at its time with the search's code |
| retune held high across reset release or across done | no retune; only a rising edge seen while done is high starts one |
| rst_n asserted during a retune | every output clears at once, hold falls, and a power-up search follows release |
| clock stopped during a retune | every output holds and pgf stays held; the search resumes on the next edge |
| retune pulse | at least 2 clock periods high, and 2 low before the next request |

What the filter sees during a retune is listed in the following table, from
the whole-circuit testbench, which calibrates with the clock 5% fast from
power-up (code B), returns the clock to 4 MHz and requests a retune
(code C) with a 100 kHz tone of 200 mVpp running throughout. The
figures come from the clean-clone `bash .ci/run` of commit d39fd63
(extracted core, every other block schematic). The V_B move is the largest
move of G1's V_B from the request to the new done, and one DAC step is the
move from B to C over their difference, both taken against the same phase
of the tone in the last period before the request, so the tone's residue
in the mean of the two shifters cancels. A glitch is the output's change
against the same point one tone period earlier, in the 6 us after hold
rises and in the 3 us after the new done.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code B, clock 5% fast | 35 | 53 | 19 |
| code C, after the retune | 31 | 48 | 17 |
| code of `trimmed` at 4 MHz | 31 | 48 | 17 |
| request to done (us) | 23.0 | 23.0 | 23.0 |
| V_B move before done (DAC steps) | 0.033 | 0.081 | 0.034 |
| one DAC step in V_B (mV) | 5.16 | 2.98 | 8.13 |
| glitch after hold rises (mV) | 0.012 | 0.024 | 0.019 |
| glitch after the new done (mV) | 0.72 | 0.62 | 0.46 |
| gain at 100 kHz before the retune (dB) | -0.145 | -0.113 | -0.172 |
| gain at 100 kHz after the retune (dB) | -0.152 | -0.118 | -0.182 |

Code C equals the code that the trimmed testbench selects at the same
corner with a 4 MHz clock, so the retune recovers the calibration that a
power-up search at the nominal clock would give.

Opening the hold switch steps pgf by at most 0.019 DAC step, and the held
pgf droops by at most 0.007 DAC step in 1 ms with the DAC at either end of
its range (`pg_hold` at the three corners, schematic, same run). A clock
that stops during a retune therefore leaves the filter on its old code for
far longer than any stop that a system would allow.

## 8. Cutoff in service

The cutoff error just after a search is the calibration term. While the
code is held, the cutoff drifts with the die temperature, and it follows
the clock frequency one for one. The in-service error is the sum of these
three terms, listed in the following table.

| Term | Sign-off corners | Crossings | Source |
|---|---|---|---|
| Calibration, worst trimmed cutoff | +1.4% (1.0139 MHz, ss_cold) | +1.6% (1.0159 MHz, tt, 1.9 V) | `trimmed`, extracted core |
| Clock accuracy | 0.5% | 0.5% | stated in section 4 |
| Held-code drift | 0.171 %/C | 0.168 %/C | `trimmed`, extracted core |
| Temperature step left for 5% | 18 C | 17 C | |

The crossings are ss at 85 C, ff at -40 C and tt at 1.7 V and 1.9 V, which
the crossing rows of section 9 run. The drift is the largest
|f_held - f_cal| / f_cal per degree over the step to the other end of the
temperature range, with the code held, over every run of `trimmed` at the
corners and crossings. A retune is due after a temperature change of the
smaller step in the table. All figures come from the clean-clone run of
commit d39fd63.

## 9. Characteristics

Every row of the specification and of the project is listed in the
following table with its least, typical (tt, 27 C) and greatest figure over
the sign-off corners, both ends of the temperature range where the row asks
for them, and the mismatch samples where the row has them. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high R and C) and ff_hot (ff,
1.9 V, 85 C, low R and C). In the source column, "extracted core" means that
the four filter transconductors and their CMFB blocks ran from the netlist
extracted from the layout (capacitance only) and every other block from its
schematic with junction areas and estimated wire loads, and "model" means
the model of the Claritytune Model. The figures come from the clean-clone
`bash .ci/run` of commit d39fd63. The core's `signoff run` ended
`SIGNOFF PASS` and the filter's `SIGNOFF OPEN`, with model_agreement
pending (section 12). The status column is signoff's own, which prints a run that
mixes extracted and schematic netlists as met on the schematic.

<!-- rows: written by doc/datasheet_table.py, do not edit by hand -->
| Row | Condition | Limit | Min | Typical | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| cutoff | -3 dB cutoff after calibration, extracted transconductors | 0.95 to 1.05 | 1 | 1.005 | 1.014 | MHz | extracted core | met on the schematic |
| cutoff_mismatch | -3 dB cutoff after calibration, fixed-seed mismatch of master and slaves | 0.95 to 1.05 | 0.9923 |  | 1.021 | MHz | extracted core | met on the schematic |
| gm_deviation | transconductor Gm deviation over a +/-150 mV differential DC sweep, extracted | at most 10 | 0.5355 | 0.5355 | 8.513 | % | extracted core | met on the schematic |
| hd3 | HD3 of a 100 kHz tone at 200 mVpp differential, transistors and logic | at most -40 | -102.9 | -102.9 | -59.35 | dBc | extracted core | met on the schematic |
| noise | output noise 1 kHz to 1 MHz, .noise with the clock stopped | at most 200 | 142.7 | 142.7 | 144.2 | uVrms | extracted core | met on the schematic |
| noise_stretch | output noise 1 kHz to 1 MHz, stretch goal | at most 150 | 142.7 | 142.7 | 144.2 | uVrms | extracted core | met on the schematic (stretch) |
| supply_current | mean supply current, the larger of the calibration and filtering windows | at most 650 | 633.1 | 633.1 | 633.1 | uA | extracted core | met on the schematic |
| calibration_time | reset release to calibration done | at most 25 | 21.1 | 21.1 | 21.1 | us | extracted core | met on the schematic |
| function_typical | whole circuit from power-up: calibrates, then passes a 100 kHz tone | -1 to 1 | -0.1523 | -0.1523 | -0.1523 | dB | extracted core | met on the schematic |
| function | whole circuit from power-up: calibrates, then passes a 100 kHz tone | -1 to 1 | -0.1823 | -0.1523 | -0.1177 | dB | extracted core | met on the schematic |
| cmfb_phase_margin | common-mode feedback loop phase margin, loaded by the filter | at least 45 | 91.99 | 93.23 | 106.2 | deg | schematic | met on the schematic |
| shifter_phase_margin | level-shifter replica loop phase margin | at least 45 | 75.74 | 96.93 | 119.8 | deg | schematic | met on the schematic |
| integrator_phase_margin | calibration integrator loop phase margin, with Ch and Cs attached | at least 45 | 54.75 | 62.84 | 70.44 | deg | schematic | met on the schematic |
| bias_startup | bias within 2% of its final value after the supply ramp ends | at most 3 | 0 | 0.999 | 1.011 | us | schematic | met on the schematic |
| model_agreement | model HD3 against the transistors' HD3, magnitude of the difference | at most 3 | 13.69 | 13.69 | 13.69 | dB | model and extracted core | missed on the schematic |
| model_hd3_stretch | model HD3, stretch goal | at most -45 | -88.34 | -88.34 | -88.34 | dBc | model | met on the schematic (stretch) |
| logic_bench | self-checking search bench around the model, failed checks | at most 0 | 0 | 0 | 0 |  | RTL | met |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | RTL | met |
| flow_setup_slack | worst setup slack of the routed search logic, slow and fast corners | at least 0 | 194.9 | 194.9 | 194.9 | ns | routed block | met |
| flow_hold_slack | worst hold slack of the routed search logic, slow and fast corners | at least 0 | 0.205 | 0.205 | 0.205 | ns | routed block | met |
| flow_route_violations | detailed-route and antenna violations of the routed search logic | at most 0 | 0 | 0 | 0 |  | routed block | met |
| retune_vb_move | largest move of the filter's V_B (G1) from the retune request to the new done, in DAC steps read from the move from B to C | at most 0.1 | 0.03317 | 0.03317 | 0.08118 | steps | extracted core | met on the schematic |
| retune_code_shift | code B, selected with the clock 5% fast, less code C, selected by the retune with the nominal clock | 1 to 6 | 2 | 4 | 5 | codes | extracted core | met on the schematic |
| held_drift | cutoff drift per degree at the held code, the worse of the other temperature ends | at most 0.25 | 0.07755 | 0.1468 | 0.1711 | %/C | extracted core | met on the schematic |
| held_drift_stretch | cutoff drift at the held code, stretch goal | at most 0.1 | 0.07755 | 0.1468 | 0.1711 | %/C | extracted core | missed on the schematic (stretch) |
| cutoff_centred | -3 dB cutoff after calibration, centred | 0.98 to 1.02 | 1 | 1.005 | 1.014 | MHz | extracted core | met on the schematic |
| cutoff_centred_stretch | -3 dB cutoff after calibration, stretch goal | 0.99 to 1.01 | 1 | 1.005 | 1.014 | MHz | extracted core | missed on the schematic (stretch) |
| code_step | cutoff moved by one code at the selected code | at most 2 | 1.015 | 1.448 | 1.875 | % | extracted core | met on the schematic |
| crossing_ss_hot_cutoff | -3 dB cutoff after calibration at the crossing | 0.955 to 1.045 | 1.012 |  | 1.012 | MHz | extracted core | met on the schematic |
| crossing_ss_hot_code_margin | selected code from the nearer end of the range at the crossing | at least 4 | 5 |  | 5 | codes | extracted core | met on the schematic |
| crossing_ss_hot_code_step | cutoff moved by one code at the crossing's selected code | at most 2 | 0.7751 |  | 0.7751 | % | extracted core | met on the schematic |
| crossing_ff_cold_cutoff | -3 dB cutoff after calibration at the crossing | 0.955 to 1.045 | 1.01 |  | 1.01 | MHz | extracted core | met on the schematic |
| crossing_ff_cold_code_margin | selected code from the nearer end of the range at the crossing | at least 4 | 5 |  | 5 | codes | extracted core | met on the schematic |
| crossing_ff_cold_code_step | cutoff moved by one code at the crossing's selected code | at most 2 | 1.54 |  | 1.54 | % | extracted core | met on the schematic |
| crossing_tt_supply_cutoff | -3 dB cutoff after calibration at the crossing | 0.955 to 1.045 | 1.002 |  | 1.016 | MHz | extracted core | met on the schematic |
| crossing_tt_supply_code_margin | selected code from the nearer end of the range at the crossing | at least 4 | 31 |  | 31 | codes | extracted core | met on the schematic |
| crossing_tt_supply_code_step | cutoff moved by one code at the crossing's selected code | at most 2 | 1.411 |  | 1.47 | % | extracted core | met on the schematic |
| model_hd3_floor | drop of the transistors' HD3 from 100 to 50 mVpp, unclocked trimmed filter | at least 9 | 10.25 | 10.25 | 10.25 | dB | extracted core | met on the schematic |
| cell_gm_deviation | unit cell Gm deviation over +/-150 mV at code 32, the specification's Gm deviation limit | at most 10 | 0.7095 | 0.7095 | 6.144 | % | schematic | met on the schematic |
| integrator_offset_shift | decision threshold moved by a 5 mV OTA offset, against 5% without chopping | at most 0.5 | 0.2673 | 0.2673 | 0.2673 | % | schematic | met on the schematic |
| integrator_packet_error | charge of one Cs packet against fclk Cs times the reference the master sees, balanced and half a step either way | -0.5 to 0.5 | -0.1242 | 0.05121 | 0.1503 | % | schematic | met on the schematic |
| gm_ratio | master Gm at the reference common mode against a filter cell at vcm, code 32 | -1 to 1 | -0.1091 | -0.07526 | -0.06492 | % | schematic | met on the schematic |
| master_common_mode | master output common mode under its own CMFB, inside the input range that keeps the quad saturated | 1.2 to 1.4 | 1.246 | 1.269 | 1.343 | V | schematic | met on the schematic |
| dac_vb_error | shifter V_B in the loaded filter against the DAC's I R, code 32 | -2 to 2 | 0.02678 | 0.2222 | 0.8393 | % | schematic | met on the schematic |
| quad_saturation_margin | worst vds - vdsat of the quad over an input common mode of 1.2 to 1.4 V | at least 100 | 141.2 | 179 | 227.3 | mV | schematic | met on the schematic |
| vcm_level | node common mode inside the IP, from its own pin through 1 kOhm | 1.28 to 1.32 | 1.3 | 1.3 | 1.3 | V | schematic | met on the schematic |
| hold_step | step of the held filter shifter gate as the hold opens, in DAC steps, codes 8 to 56 | at most 0.1 | 0.01004 | 0.01466 | 0.01946 | steps | schematic | met on the schematic |
| hold_droop | drift of the held filter shifter gate over 1 ms with the DAC at code 0 or 63, in DAC steps | at most 0.5 | 0.0004909 | 0.0004909 | 0.007409 | steps | schematic | met on the schematic |
| core_gm_deviation | Gm deviation over a +/-150 mV differential DC sweep, extracted core, worst of its transconductors at the codes that the bench sets across the range that the search selects | at most 10 | 0.239 | 3.645 | 7.712 | % | extracted | met |
<!-- end of rows -->

The output noise is an estimate from `.noise` on the filter path with the
clock stopped, because ngspice has no periodic noise analysis. The stretch
rows (model HD3 at or below -45 dBc, noise at or below 150 uVrms) gate
nothing.

## 10. Typical curves

The curves below are written by doc/plots.py (`make datasheet-plots`) from
the clean-clone run of commit d0c8ff1 and from the model's records of its
model bench (`make model-records`). They were not written again after the
retune work, the scale for the noise stretch or the new DAC, so they show
the filter before them (noise about 180 uVrms, codes 26 to 39).

![Trimmed response at the three corners](response.png)

![Gm against input on the extracted core](gm_core.png)

![HD3 against amplitude, model and transistors](hd3.png)

![Output noise density](noise.png)

![Calibration transient at tt](calibration.png)

## 11. Layout

The drawn core holds the four filter transconductors and their two CMFB
blocks in 719 x 106 um (76,046 um2 of cell area). It passes Magic DRC,
KLayout DRC and netgen LVS in the core's `signoff run`. The capacitors, the
DAC, the bias and the calibration blocks are not drawn yet. The search,
placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, takes
4474 um2 of core area with 232 cells (tap cells included, fillers not).

![Drawn gm_core](gm_core_layout.png)

## 12. Not run and open

Every row of section 9 is met at the sign-off corners, the crossings that
have rows and over the ten mismatch samples at tt, except the following.

- The model's HD3 against the transistors (row model_agreement) is missed
  and listed as pending. After the scale for the noise stretch, the
  transistor filter's HD3 at 200 mVpp fell to about -102 dBc, in a null
  that the model, built on the cell's static Gm curve, does not show. At
  100 and 50 mVpp the two are 4 to 5 dB apart.
- The stretch rows on the held-code drift and on the centred cutoff within
  1% are missed at some corners and gate nothing.

The following were not run or are estimates.

- The block benches were not run at the crossings again after the scale
  and the new DAC. The crossings other than the four with rows, and the
  mismatch samples at ss_cold and ff_hot, are in the Claritytune Crossings
  Record, the Claritytune Mismatch Record and the Claritytune Function
  Record, each with the commit that it ran on.
- With the code held, the cutoff at ff_hot moves by about 6% from 1.9 V to
  1.7 V, because a mirror device of the DAC's bias core sits close to its
  saturation voltage there (the Claritytune Design Notes, note 2.40). No
  row bounds the held-code supply shift.
- The retune runs on transistors in `whole` at the three sign-off corners
  only. The run of the Claritytune Function Record at four crossings
  (commit 91d2861) was stopped by signoff's 60-minute limit before it
  printed any figure, because it ran at the lowest priority beside a CI
  run. A retune with the reference source at 30 Ohm and 10 pF was not run.
- The output noise is a `.noise` estimate with the clock stopped, and the
  comparator's random offset and noise in the model are estimates from the
  PDK's matching coefficient and kT/C.
- Only the transconductor core is drawn. The capacitors, the DAC, the bias,
  the hold switch and the calibration blocks are simulated from their
  schematics with estimated wire loads.
- The model does not model the retune or the held-code drift.

* ============================================================================
* calibration.sp   master transconductor loop and the search
* ============================================================================

.subckt calibration clk rst_n retune refp refn done code0 code1 code2 code3 code4 code5
+ half hold pg ns vcasn vcm ibm_g_on ibm_c_on ib_int vdd vss

* ----------------------------------------------------------------------------
* Master transconductor
* ----------------------------------------------------------------------------
* The master's shifters hang on the filter's DAC and replica (pg, ns), so
* the replica loop's offset and the DAC's I R are common to master and
* filter and cancel in the trim. The DAC carries half = 1 during the search,
* so the master runs half a unit under the code that the filter keeps.
XSWG ibm_g_on   ibm_g   power_down vdd vss bias_switch
XSWC ibm_c_on   ibm_c   power_down vdd vss bias_switch

* The master's offset is chopped: inputs and outputs reverse together, so
* its signal keeps its sign at the summing nodes.
XCHI refp refn gmip gmin chop vdd vss chopper
XGM  gmip gmin mop mon pg ns cmcm vcasn ibm_g vdd vss gm_cell
XCMM mop mon cmcm vcm ibm_c vdd vss cmfb
XCHO mon mop sump sumn chop vdd vss chopper

* ----------------------------------------------------------------------------
* Reference, integrator and comparator
* ----------------------------------------------------------------------------
XSC  refp refn sump sumn phi1 phi1b phi2 phi2b vcm int_bias vdd vss sc_reference
XINT sump sumn intp intn ch_reset chop power_down ib_int int_bias vcm vdd vss integrator
XCMP intn intp strobe cmp cmpb vdd vss strongarm

* ----------------------------------------------------------------------------
* Clocking and search
* ----------------------------------------------------------------------------
XPH  clk sc_enable phi1 phi1b phi2 phi2b vdd vss phase_gen
XLOG clk rst_n retune cmp code0 code1 code2 code3 code4 code5 done
+ ch_reset chop strobe sc_enable power_down half hold vdd vss cal_logic

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSP sump vss 30f
CWSN sumn vss 30f
CWIP intp vss 20f
CWIN intn vss 20f

.ends calibration

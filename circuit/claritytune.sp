* ============================================================================
* claritytune.sp   self-tuned 1 MHz gm-C low-pass, top level
* ============================================================================

.subckt claritytune inp inn outp outn clk rst_n retune refp refn vcm done
+ code0 code1 code2 code3 code4 code5 vdd vss

* bias
* Two outputs are spare since the master shares the filter's DAC.
XBIAS vcm vcasn ib_dac ns ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2
+ ibm_g_on ibm_c_on ib_spare1 ib_spare2 ib_int vdd vss bias

* filter
XDAC code0 code1 code2 code3 code4 code5 half ib_dac ns pg pg vcm vdd vss trim_dac
XCORE inp inn outp outn pgf ns vcasn vcm ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2
+ vdd vss biquad

* The filter's shifter gate is held while a retune walks the DAC.
XHOLD pg pgf hold vdd vss pg_hold

* calibration
XCAL clk rst_n retune refp refn done code0 code1 code2 code3 code4 code5
+ half hold pg ns vcasn vcm ibm_g_on ibm_c_on ib_int vdd vss calibration

* estimated wire loads
CWPG pg vss 30f
CWPF pgf vss 30f
CWNS ns vss 50f

.ends claritytune

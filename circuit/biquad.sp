* ============================================================================
* biquad.sp   second-order gm-C low-pass core
* ============================================================================
* s C1 v1 = Gm (vin - v2), s C2 v2 = Gm (v1 - v2), C1 = 2 C2 per side.
* G3a feeds n1 back with its outputs crossed, G3b loads n2 as 1/Gm.

.subckt biquad inp inn outp outn pg ns vcasn vcm ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2 vdd vss

* transconductors and common-mode loops
XCORE inp inn n1p n1n outp outn pg ns vcasn vcm
+ ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2 vdd vss gm_core

* The unit is 7% over 0.75 pF to absorb the calibration's high Gm at tt,
* where Cs delivers more than Cs Vref per cycle.

* C1, 6 units of 0.80 pF per side
XC1p1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1p2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1p3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1p4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1p5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1p6 n1p vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1n1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1n2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1n3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1n4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1n5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC1n6 n1n vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
*   with 0.2 pF of G2 gates and 0.1 pF of drains and wire, 5.1 pF

* C2, 2 units of 0.80 pF per side
XC2p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC2p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC2n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
XC2n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05
*   with 0.4 pF of G3 gates, 0.1 pF of wire and the 0.5 pF ADC, 2.6 pF

* estimated wire loads
CW1P n1p  vss 20f
CW1N n1n  vss 20f
CW2P outp vss 20f
CW2N outn vss 20f

.ends biquad

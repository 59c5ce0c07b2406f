* ============================================================================
* biquad.sp   second-order gm-C low-pass core
* ============================================================================
* s C1 v1 = Gm (vin - v2), s C2 v2 = Gm (v1 - v2), C1 = 2 C2 per side.
* G3a feeds n1 back with its outputs crossed, G3b loads n2 as 1/Gm.

.subckt biquad inp inn outp outn pg ns vcasn vcm ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2 vdd vss

* transconductors and common-mode loops
XCORE inp inn n1p n1n outp outn pg nsf vcasnf vcmf
+ ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2 vdd vss gm_core

* bias lines shared with the calibration path, low-passed
* The calibration path's wake-up at a retune kicks the lines that its
* master and Cs followers share with the filter: vcasn by 20 mV for
* microseconds, vcm by 15 mV and ns by 0.75 mV for tens of ns at the first
* clock edges. The filter takes each through about 1 us. Only gates hang
* on these lines, so no DC current flows in the resistors.
XRCS vcasn vcasnf vss sky130_fd_pr__res_high_po w=0.35 l=300
XCC1 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC2 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC3 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC4 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC5 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC6 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC7 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC8 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC9 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCC10 vcasnf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XRCM vcm vcmf vss sky130_fd_pr__res_high_po w=0.35 l=300
XCM1 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCM2 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCM3 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCM4 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCM5 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XRNS ns nsf vss sky130_fd_pr__res_high_po w=0.35 l=300
XCN1 nsf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCN2 nsf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCN3 nsf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCN4 nsf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCN5 nsf vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* C1 and C2 use the 0.4 pF unit of Cs and Ch (13.99 um square drawn).
* The ADC, gate and wire share of C2 is matched by a MOS share in Cs, so
* the MIM corner cancels in Cs / sqrt(C1 C2).

* C1, 19 units per side
XC1p01 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p02 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p03 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p04 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p05 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p06 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p07 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p08 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p09 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p10 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p11 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p12 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p13 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p14 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p15 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p16 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p17 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p18 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p19 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n01 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n02 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n03 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n04 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n05 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n06 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n07 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n08 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n09 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n10 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n11 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n12 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n13 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n14 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n15 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n16 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n17 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n18 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n19 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
*   7.60 pF, with about 0.57 pF of G2 gates, drains and wire, 8.17 pF

* C2, 7 units per side
XC2p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2p3 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2p4 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2p5 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2p6 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2p7 outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n3 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n4 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n5 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n6 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC2n7 outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
*   2.80 pF, with about 0.92 pF of G3 gates, drains and wire and the
*   0.5 pF ADC input, 4.22 pF. The ADC input does not scale with the
*   cells, so C2 holds 7 units where the cells' scale alone gives 6.

.ends biquad

* ============================================================================
* bias.sp   constant-gm bias, start-up, vcm and vcasn
* ============================================================================
* I = 1 / (2 K R^2) with K = 4 devices' ratio in strong inversion. The main
* core runs in moderate inversion, so its current rises only 1.35 times from
* -40 to 85 C. Each ibN sources 5 uA into a block's own diode, and the
* transconductor lines ib2 to ib5 and ib8 source 7.5 uA.

.subckt bias vcm vcasn ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd vss

* constant-gm core
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2 pb n1 rs  vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
*   4:1 ratio
XRS rs vss vss sky130_fd_pr__res_high_po w=1 l=57
*   19 kOhm sets 5 uA, same resistor type as the V_B resistor
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 n1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* start-up
XS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
*   weak pull-up, under 1 uA. Keep L under 19 um, beyond it the ss model of
*   this bin stops the operating point with Pclm < 0.
XS2 su n1  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   strong, so su falls hard once n1 is up, even at ss and -40 C
XS3 pb su  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   pulls pb down only while n1 is still low

* V_B core
* A second constant-gm core, in strong inversion, feeds the DAC alone. Its
* current follows 1/(K_N R^2), so V_B follows 1/(K_N R) over temperature,
* while every tail and the cascode gate stay on the main core.
XV1 v1 v1 vss vss sky130_fd_pr__nfet_01v8     w=1  l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58
XV2 vp v1 vr  vss sky130_fd_pr__nfet_01v8     w=4  l=8 ad=1.16 as=1.16 pd=8.58  ps=8.58
*   XV1 at 0.34 to 0.71 V of saturation voltage over the corners
XVR vr vss vss sky130_fd_pr__res_high_po w=1 l=185
*   sets V_B at tt to that of the main core's 5 uA
XV3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XV4 v1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   low threshold, XV2 needs vp above XV1's overdrive. With pfet_01v8 it
*   fell into triode at 1.7 V.
XW1 vu vss vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2 vu v1  vss vss sky130_fd_pr__nfet_01v8     w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW3 vp vu  vss vss sky130_fd_pr__nfet_01v8     w=1  l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
*   start-up of its own, as for the main core

* common mode
* vcm comes from its own pin and drives gates only.
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
*   keeps the kicks of the Cs bottom-plate followers off the pin

* cascode gate
* vcasn = vcm - Vgs(M1) + I R + Vgs(cascode), so the quad's drains sit one
* I R above its source and follow vcm and both thresholds.
XCS  cf    n1    vss vss sky130_fd_pr__nfet_01v8     w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCF  vdd   vcm   cf  vss sky130_fd_pr__nfet_01v8     w=2.65 l=8 ad=0.77 as=0.77 pd=5.88  ps=5.88
*   quad replica at M1's current density
XRC  cg    cf    vss sky130_fd_pr__res_high_po w=0.5 l=190
*   0.46 V at ss_cold to 0.75 V at ff_hot, between the quad and cascode edges
XCC  vcasn vcasn cg  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
*   cascode replica at its current density
XCP  vcasn pb    vdd vdd sky130_fd_pr__pfet_01v8     w=12   l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCV1 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCV2 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCV3 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCV4 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCV5 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
*   2 pF. The master's cascodes switch on and off with the calibration
*   path and kicked this line by 330 mV at done with none. The filter
*   takes vcasn through its own low-pass.

* outputs
XO0  ib0  vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   DAC reference, from the V_B core
XO1  ib1  pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO2  ib2  pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XO3  ib3  pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XO4  ib4  pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XO5  ib5  pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XO6  ib6  pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO7  ib7  pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO8  ib8  pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XO9  ib9  pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO10 ib10 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO11 ib11 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO12 ib12 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends bias

* ============================================================================
* trim_dac.sp   6-bit V_B current DAC with the shifter replica
* ============================================================================
* V_B = (17.5 + code) I_u R_vb across XRVB. The replica loop forces the replica
* shifter to copy it and hands its currents to every shifter through pg/ns.
* half = 1 removes the half unit, so a search rounds the code.
* The loop closes outside, pgo to pg, so a testbench can open it.

.subckt trim_dac c0 c1 c2 c3 c4 c5 half ibias ns pgo pg vcm vdd vss

* unit reference
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=33.1 l=4 ad=9.6 as=9.6 pd=66.78 ps=66.78
*   5 uA in, 0.1 uA in each 1/4 unit, whose model bin carries less per um

* half unit, on when half is low
XHP halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSH vbn halfb dh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH1 dh ibias mh  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH2 mh ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   two 1/4 units in series, the model bin of the bits. A w=0.5 device
*   carried 0.53 to 0.64 of a unit over the corners.

* base, seventeen units always on
* One code moved the cutoff 2.36% at ff_hot (code 24), where Gm follows V_B
* most steeply, so the unit is 0.73 of its first I R and the base keeps the
* range. The crossings at ff, -40 C and ss, 85 C then sit about 5 codes
* from either end.
XSB vbn vdd db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB0 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB1 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB2 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB3 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB4 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB5 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB6 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB7 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB8 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB9 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB10 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB11 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB12 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB13 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB14 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB15 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB16 db ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary bits
XS0 vbn c0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0 d0  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 vbn c1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_0 d1  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1 d1  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 vbn c2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_0 d2  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1 d2  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 d2  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 d2  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 vbn c3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_0 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 d3  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 vbn c4 d4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_0 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_1 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 d4  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 vbn c5 d5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5_0 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_1 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_2 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_3 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_4 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_5 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_6 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_7 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_8 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_9 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_10 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_11 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_12 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_13 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_14 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_15 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_16 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_17 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_18 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_19 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_20 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_21 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_22 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_23 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_24 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_25 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_26 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_27 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_28 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_29 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_30 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_31 d5  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   switches sized to drop under 10 mV at their bit current. Every bit is
*   built of the same 1/4 unit: as single devices of 1 to 32 um the bits sat
*   in four model bins, and the steps into codes 16 and 32 were 2.1 and 2.4
*   steps wide. The units are repeated instances, since ngspice can drop m=
*   on a subcircuit.

* buffer bleed
XMBL vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=27 l=4 ad=7.83 as=7.83 pd=54.58 ps=54.58
*   4 uA past the resistor, so the buffer's output device carries 5.8 to
*   12.1 uA over the codes. With the DAC current alone its loop peaked by
*   11 dB at code 9.

* V_B resistor
XRVB vbp vbn vss sky130_fd_pr__res_high_po w=1 l=156.4
*   50 kOhm: V_B = 0.25 V at code 32, 5.0 mV a step

* vcm buffer
* vbp follows vcm and sources the DAC current, so the replica follower works
* at the node common mode like the shifters of the filter.
XBT tb  ns  vss vss sky130_fd_pr__nfet_01v8     w=3.75 l=4.7 ad=1.09 as=1.09 pd=8.08  ps=8.08
XB1 bo  vcm tb  vss sky130_fd_pr__nfet_01v8     w=4    l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XB2 bd  vbp tb  vss sky130_fd_pr__nfet_01v8     w=4    l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBL bd  bd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBM bo  bd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
*   low threshold, the pair's drains need room above 0.5 V at ss and -40 C
XBO vbp bo  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=2   ad=3.48 as=3.48 pd=24.58 ps=24.58
*   load density near code 32
XBC bo  bz  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XBR bz  vbp vss sky130_fd_pr__res_high_po w=0.5 l=60
*   Miller compensation, the resistor puts its zero in the left half plane

* replica shifter, same devices as level_shifter
XMCR vdd vbp src vss sky130_fd_pr__nfet_01v8 w=3    l=6   ad=0.87 as=0.87 pd=6.58  ps=6.58
XMDR rep rep src vss sky130_fd_pr__nfet_01v8 w=8    l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPR rep pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMSR src ns  vss vss sky130_fd_pr__nfet_01v8 w=6    l=4.7 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNS ns  ns  vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4.7 ad=1.09 as=1.09 pd=8.08  ps=8.08

* replica loop amplifier
* The pair's currents are mirrored out, so pgo can sit at the shifters' PMOS
* gate level, which is below the pair's drains at ss and -40 C.
XAT ta  ns  vss vss sky130_fd_pr__nfet_01v8     w=3.75 l=4.7 ad=1.09 as=1.09 pd=8.08  ps=8.08
XA1 ma  rep ta  vss sky130_fd_pr__nfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2 mb  vbn ta  vss sky130_fd_pr__nfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
*   16 um2, their offset goes straight into V_B
XL1 ma  ma  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2 mb  mb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58
XO1 pgo ma  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58
XO2 nm  mb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1 nm  nm  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58  ps=4.58
XN2 pgo nm  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58  ps=4.58
*   long, so the mirrors hold their ratio with pgo far from their diodes

* compensation
XCC  pgo vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCC2 pgo vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XRZ  pgo cz  vss sky130_fd_pr__res_high_po w=1  l=31
XCZ1 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ2 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ3 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ4 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ5 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ6 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ7 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ8 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ9 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ10 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
XCZ11 cz  vdd sky130_fd_pr__cap_mim_m3_1   w=24 l=24
*   Sized for the loop alone, since a retune walks the code with the hold
*   open and without its 2.4 pF. The 15 pF keeps the crossover at code 63
*   under the replica diode's pole, which falls to about 0.2 MHz at ff and
*   85 C now that the DAC's own bias core sets V_B there to 0.72 V. The
*   zero near 1 MHz adds phase at code 0, where the replica's gain peaks.

.ends trim_dac

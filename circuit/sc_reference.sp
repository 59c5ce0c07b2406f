* ============================================================================
* sc_reference.sp   switched-capacitor reference resistor, Cs = 9.4 pF per side
* ============================================================================

.subckt sc_reference refp refn sump sumn phi1 phi1b phi2 phi2b vcm nbias vdd vss

* ----------------------------------------------------------------------------
* Sampling switches, phi1
* ----------------------------------------------------------------------------
* PMOS about 0.7 kOhm at 1.35 V and ss, -40 C, so the sample settles within
* phi1 together with the follower. The NMOS mainly balances the injection.
XPS1P refp phi1b topp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNS1P refp phi1  topp vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XPS1N refn phi1b topn vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNS1N refn phi1  topn vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Dump switches, phi2
* ----------------------------------------------------------------------------
XPS2P topp phi2b sump vdd sky130_fd_pr__pfet_01v8 w=9  l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XNS2P topp phi2  sump vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XPS2N topn phi2b sumn vdd sky130_fd_pr__pfet_01v8 w=9  l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XNS2N topn phi2  sumn vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
*   1.5 times wider with Cs. At the old widths the larger Cs left 0.7 mV
*   on the top plates after the dump at ss, -40 C, 0.9% of the packet.

* ----------------------------------------------------------------------------
* Cs, 21 MIM units of 0.4 pF and a MOS share per side
* ----------------------------------------------------------------------------
* Any share of Cs added later must also sit between top and bottom plate. A
* share to vss would see the summing-node residual that the followers remove.
XCp01 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp02 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp03 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp04 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp05 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp06 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp07 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp08 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp09 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp10 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp11 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp12 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp13 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp14 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp15 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp16 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp17 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp18 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp19 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp20 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp21 topp botp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

XCn01 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn02 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn03 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn04 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn05 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn06 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn07 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn08 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn09 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn10 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn11 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn12 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn13 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn14 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn15 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn16 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn17 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn18 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn19 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn20 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn21 topn botn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* MOS share of Cs
* The MIM corner moves the filter's cutoff by 0.91 of its move in one MIM
* unit, more than the MIM share of sqrt(C1 C2), because C2 holds the ADC
* input and C1 does not, so the MIM corner also moves Q. Cs keeps the same
* MIM fraction, 21 units and one MOS device of about 1.03 pF (11%), so the
* MIM corner cancels in the trimmed cutoff. The gate sits on the top plate
* and the channel on the bottom plate, in an isolated p-well like the
* followers.
* The gate overlap onto source and drain scales with W and lies outside the
* intrinsic gate capacitance the share is sized by, so the device is long
* and narrow (about 5 fF of overlap per side), and the channel RC stays
* under 5 ns down to the lowest gate bias of 0.52 V (ff, 85 C).
XMCp1 botp topp botp botp sky130_fd_pr__nfet_01v8_lvt w=9.27 l=16 ad=2.69 as=2.69 pd=19.12 ps=19.12
XMCn1 botn topn botn botn sky130_fd_pr__nfet_01v8_lvt w=9.27 l=16 ad=2.69 as=2.69 pd=19.12 ps=19.12

* ----------------------------------------------------------------------------
* Bottom-plate followers
* ----------------------------------------------------------------------------
* The master's current keeps the summing nodes a few mV off vcm while Cs
* dumps. The bottom plates follow the summing nodes during phi2 and vcm
* during phi1, both through the same follower, so each packet is Cs times
* (ref - vcm) whatever that residual and the follower's own offset are.
* Body tied to source (isolated p-well) for a gain of 0.99.
XFP vdd gatep botp botp sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XFN vdd gaten botn botn sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
*   37.5 uA each from the integrator's bias, 7.5 x its diode, so the
*   follower's gm keeps pace with Cs. Less current leaves the sample
*   unsettled at ss, -40 C.
XSP botp nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XSN botn nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ----------------------------------------------------------------------------
* Follower input selection
* ----------------------------------------------------------------------------
* A NOR latch set by phi1 and reset by phi2 moves the follower gates only at
* the start of a phase, while Cs is connected. Switching them when a phase
* ends would move the bottom plates while the top switch opens.
XRP1 rest1 phi2  vdd   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 rest  track rest1 vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 rest  phi2  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRN2 rest  track vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP1 track1 phi1 vdd   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 track rest  track1 vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1 track phi1  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTN2 track rest  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

XGRP vcm  rest  gatep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRQ vcm  track gatep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGTP sump track gatep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGTQ sump rest  gatep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRN vcm  rest  gaten vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRM vcm  track gaten vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGTN sumn track gaten vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGTM sumn rest  gaten vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sc_reference

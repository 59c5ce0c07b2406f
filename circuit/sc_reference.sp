* ============================================================================
* sc_reference.sp   switched-capacitor reference resistor, Cs = 5.6 pF per side
* ============================================================================

.subckt sc_reference refp refn sump sumn phi1 phi1b phi2 phi2b vdd vss

* ----------------------------------------------------------------------------
* Sampling switches, phi1
* ----------------------------------------------------------------------------
* PMOS about 1.4 kOhm at 1.3 V, so Ron Cs = 8 ns and a half period holds more
* than 12 time constants. NMOS is half the PMOS width and adds mainly
* the opposite injection, so both sides see the same switch charge.
XPS1P refp phi1b topp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1P refp phi1  topp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1N refn phi1b topn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1N refn phi1  topn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Dump switches, phi2
* ----------------------------------------------------------------------------
* same as the sampling switches: both sides open at the same summing-node
* voltage, so their injection is common mode
XPS2P topp phi2b sump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2P topp phi2  sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2N topn phi2b sumn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2N topn phi2  sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Cs, p side
* ----------------------------------------------------------------------------
* 14 units of 0.4 pF (13.99 um square drawn), top plate switched and bottom
* plate on vss
XCp01 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp02 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp03 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp04 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp05 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp06 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp07 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp08 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp09 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp10 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp11 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp12 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp13 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCp14 topp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* ----------------------------------------------------------------------------
* Cs, n side
* ----------------------------------------------------------------------------
XCn01 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn02 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn03 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn04 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn05 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn06 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn07 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn08 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn09 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn10 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn11 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn12 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn13 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCn14 topn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

.ends sc_reference

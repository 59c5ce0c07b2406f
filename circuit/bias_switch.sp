* ============================================================================
* bias_switch.sp   power-down gate on one bias current line
* ============================================================================
* The pass device is NMOS because the line sits at an NMOS diode level, far
* below what a PMOS pass could conduct with this kit's PMOS threshold.

.subckt bias_switch in out pd vdd vss

* complement
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pass and clamp
XPASS in  pdb out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLMP out pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   holds the block's mirror gates at ground so nothing floats

* dump while powered down
* The line's current is steered into a diode at the block's level rather
* than stopped. A stopped line lets the bias's PMOS output fall into triode,
* and waking it kicked the shared PMOS gate of every filter bias line by
* 20 mV at the start of a retune.
XDUMP in   pd   dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD1  dump dump vss  vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XDD2  dump dump vss  vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XDD3  dump dump vss  vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XDD4  dump dump vss  vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
*   the cell's ibias diode, four 1.25/4 units

.ends bias_switch

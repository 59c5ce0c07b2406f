* ============================================================================
* level_shifter.sp   replica-biased offset shifter for one input
* ============================================================================
* out = in - V_B. The follower MC and the diode MD share one source, so their
* threshold cancels and the shift is Vov(MC) - Vov(MD). Both currents come
* from the replica loop in trim_dac through pg and ns.

.subckt level_shifter in out pg ns vdd vss

* follower and diode pair
XMC vdd in  src vss sky130_fd_pr__nfet_01v8 w=4.5 l=6  ad=1.31 as=1.31 pd=9.58  ps=9.58
*   narrow and long: 0.28 V overdrive at 6 uA sets most of V_B, 27 um2 for flicker
XMDA out out src vss sky130_fd_pr__nfet_01v8 w=7.5 l=1.875 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMDB out out src vss sky130_fd_pr__nfet_01v8 w=7.5 l=1.875 ad=2.18 as=2.18 pd=15.58 ps=15.58
*   wide: near weak inversion, high gm keeps the output pole fast. Two
*   7.5/1.875 devices make 1.5 times the replica's 8/1.5 in its model bin,
*   since one 12 um device is drawn as fingers of another bin.

* currents
XMPA out pg  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2    ad=0.87 as=0.87 pd=6.58  ps=6.58
XMPB out pg  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2    ad=0.87 as=0.87 pd=6.58  ps=6.58
*   I_D, 3 to 9 uA over the trim range, set by the replica loop. Two 3/2
*   devices keep the 3 to 5 um model bin of the replica's 4/2.
XMSA src ns  vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=5.64 ad=1.57 as=1.57 pd=11.38 ps=11.38
XMSB src ns  vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=5.64 ad=1.57 as=1.57 pd=11.38 ps=11.38
*   I_S = 12 uA, 1.5 times the replica's 6/4.7 sink in its model bin of
*   5 to 7 um. Its noise reaches out through 1/gm of MC, so it runs at
*   0.25 V overdrive with 61 um2 of gate.

.ends level_shifter

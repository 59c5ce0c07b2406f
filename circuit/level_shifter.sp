* ============================================================================
* level_shifter.sp   replica-biased offset shifter for one input
* ============================================================================
* out = in - V_B. The follower MC and the diode MD share one source, so their
* threshold cancels and the shift is Vov(MC) - Vov(MD). Both currents come
* from the replica loop in trim_dac through pg and ns.

.subckt level_shifter in out pg ns vdd vss

* follower and diode pair
XMCA vdd in  src vss sky130_fd_pr__nfet_01v8 w=3 l=6   ad=0.87 as=0.87 pd=6.58  ps=6.58
XMCB vdd in  src vss sky130_fd_pr__nfet_01v8 w=3 l=6   ad=0.87 as=0.87 pd=6.58  ps=6.58
*   narrow and long: 0.28 V overdrive at 4 uA each sets most of V_B, 36 um2
*   for flicker
XMDA out out src vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDB out out src vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   wide: near weak inversion, high gm keeps the output pole fast

* currents
XMPA out pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMPB out pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
*   I_D, 4 to 12 uA over the trim range, set by the replica loop
XMSA src ns  vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.7 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSB src ns  vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.7 ad=1.74 as=1.74 pd=12.58 ps=12.58
*   I_S = 16 uA, 16/5 of the trim_dac diode. Its noise reaches out through
*   1/gm of MC, so it runs at 0.25 V overdrive with 56 um2 of gate.
* Every device is two copies of the replica's in trim_dac. At 1.5 times,
* no split of the diode and the sink stayed in the replica's model bins,
* and V_B fell 4% under the DAC's I R (dac testbench at tt).

.ends level_shifter

* ============================================================================
* strongarm.sp   StrongARM comparator with SR output latch
* ============================================================================

.subckt strongarm inp inn clk outp outn vdd vss

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
* Tail W=1 L=1: slow enough that the pair integrates for a few nanoseconds
* before the latch takes over, which divides the latch offset by its gain
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pair W=16 L=1: the kit's pair Vt mismatch is 4.75 mV um / sqrt(WL), so
* 1.2 mV sigma, which leaves room for the latch within 6 mV at 3 sigma.
xinput_p drain_n inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_n drain_p inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------------
* latch_n falls when inp wins, latch_p when inn wins.
* NMOS W=8 L=1: 1.7 mV sigma, divided by the pair's gain at the input
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS W=8 L=1: conducts only late in regeneration, so its 2.9 mV sigma is
* strongly divided at the input
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* W=1 L=0.15: resets the nodes within a few ns of the 125 ns low phase.
* The pair drains are reset too, so no charge from the last decision is left.
xreset_latch_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_latch_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_drain_n drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_drain_p drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Isolating inverters
* ----------------------------------------------------------------------------
* Minimum inverters, W=0.5 and 1: the SR latch loads latch_n and latch_p
* differently in its two states, which showed as a memory of the last
* decision when the gates were tied to the latch nodes directly.
xset_invert_p  set_request latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_invert_n  set_request latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_invert_p reset_request latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_invert_n reset_request latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* NOR gates, PMOS W=2 in series and NMOS W=0.5: balanced edges, and the
* outputs only drive logic inputs
xhold_p_pu1 hold_p_mid reset_request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p_pu2 outp outn hold_p_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p_pd1 outp reset_request vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_p_pd2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

xhold_n_pu1 hold_n_mid set_request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n_pu2 outn outp hold_n_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n_pd1 outn set_request vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_n_pd2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends strongarm

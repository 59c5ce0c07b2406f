* ============================================================================
* integrator.sp   chopped switched-capacitor integrator with its CMFB
* ============================================================================

.subckt integrator inp inn outp outn ch_reset chop power_down ibias nbias vcm vdd vss

* ----------------------------------------------------------------------------
* Control complements
* ----------------------------------------------------------------------------
XMRP resetb ch_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN resetb ch_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   drives the two reset switches only
XMDP powerb power_down vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN powerb power_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   drives the power-down pull-ups and the bias switch

* ----------------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------------
XMBS ibias powerb nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   series switch, opens the ibias path at power-down (80 mV drop at 5 uA)
XMBD ibias power_down dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBX dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   at power-down the 5 uA goes to a copy of XMB0, so the bias output that
*   feeds ibias stays saturated and waking the integrator does not kick
*   the bias's shared PMOS gate
XMB0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   5 uA reference diode, long for mirror accuracy. It also biases the
*   bottom-plate followers of the SC reference.

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   2 x 5 uA tail
XM1 d1 gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 d2 gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
*   near weak inversion for gm/Id about 20, and 20 um2 each to keep the
*   input offset low, since chopping does not remove it from the output
XM3D d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4D d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
*   diodes fix the first-stage common mode without a second CMFB loop
XM3C d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   cross pair at 0.8 of the diodes cancels most of their differential
*   conductance (58 dB for the whole OTA), with margin against latching for
*   any credible mismatch

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XM5 op d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM6 on d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
*   3 x the load density gives 15 uA, wide so the output reaches 1.6 V
* The CMFB sets the whole output sink. A fixed share latched the power-up
* state: with the outputs tied to low summing nodes during reset the input
* pair and M5/M6 are off, and a fixed sink held every node near 0.5 V.
XM7A op cmc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7B op cmc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8A on cmc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8B on cmc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
*   15 uA at balance, in two units per side

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
XCCP d1 zp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCCN d2 zn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
*   one 0.4 pF unit. The bottom-plate followers hide Cs from the summing
*   nodes, so the loop crosses at 30 to 60 MHz in both phases.
XRZP zp op vss sky130_fd_pr__res_high_po w=0.35 l=16
XRZN zn on vss sky130_fd_pr__res_high_po w=0.35 l=16
*   about 17 kOhm, well above 1/gm of M5, so the zero moves into the left
*   half plane near the second pole of the lightly loaded phi1 loop

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* The loop is proportional and of moderate gain. During reset the output
* is tied to the summing node, whose common mode the master also regulates, so
* an integrating loop here would fight the master's CMFB to a rail.
XMCT1 ct1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT2 ct2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   2.5 uA per sense pair
XMS1 cx  outp ct1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 vdd vcm  ct1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 cx  outn ct2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 vdd vcm  ct2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   two pairs keep the sense off the outputs, and a large differential swing
*   saturates them symmetrically without moving the sensed common mode
XMCX cx  cx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCM cmc cx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   unity mirror of the sensed current into the sink diode
XMCD cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   a sixth of the sink, 2.5 uA to 15 uA

* ----------------------------------------------------------------------------
* Choppers and Ch
* ----------------------------------------------------------------------------
* The OTA's inputs and outputs swap together inside the Ch loop, so the
* integrated signal keeps its sign and the OTA offset integrates with opposite
* signs in the two halves of the bit.
XCHI inp inn gn   gp   chop vdd vss chopper
XCHO op  on  outp outn chop vdd vss chopper

XCHP1 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP2 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP3 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP4 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP5 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP6 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP7 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHP8 inp outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN1 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN2 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN3 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN4 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN5 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN6 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN7 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCHN8 inn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
*   Ch = 8 units of 0.4 pF per side, the same unit as Cs

* ----------------------------------------------------------------------------
* Ch reset
* ----------------------------------------------------------------------------
* Wide, so the master current leaves under 0.5 mV on Ch when reset opens.
XPRP inp resetb   outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNRP inp ch_reset outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XPRN inn resetb   outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNRN inn ch_reset outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XMPB  nbias power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC  cmc power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPX  cx  powerb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD1 d1  powerb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2 d2  powerb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPOP op  power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPON on  power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*   minimum size, they only hold idle nodes. The outputs are pulled low so
*   the comparator and sense gates, and through the reset switches the OTA
*   inputs, are never left floating.

.ends integrator

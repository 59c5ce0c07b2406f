* ============================================================================
* cmfb.sp   resistor-averaging continuous-time common-mode feedback
* ============================================================================
* Source followers sense the node so the averaging resistors load nothing.
* cmc is the gate of the controlled load share in every cell on the node.

.subckt cmfb outp outn cmc vcm ibias vdd vss

* bias
XMB  ibias  ibias  vss vss sky130_fd_pr__nfet_01v8 w=5   l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN  pt  ibias  vss vss sky130_fd_pr__nfet_01v8 w=5   l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPT pt  pt  vdd vdd sky130_fd_pr__pfet_01v8 w=12  l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sense and reference followers
XF1 vdd outp fp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2 vdd outn fn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3 vdd vcm  fr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 fp  ibias  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS2 fn  ibias  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
XS3 fr  ibias  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
*   2.5 uA each, the reference follower matches the sense pair

* averaging
XRP fp avg vss sky130_fd_pr__res_high_po w=1.41 l=212
XRN fn avg vss sky130_fd_pr__res_high_po w=1.41 l=212
*   about 50 kOhm each, so the followers see only the differential swing

* error amplifier
XMA ya avg tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR yb fr  tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tp pt  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   low-threshold PMOS pair, the followers sit near 0.55 V
XNA ya ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB yb yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load control
XNX  cmc ya  vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMCD cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   4/3 of a cell's controlled load, 2.2 uA at balance and 1.65 uA in each
*   cell

.ends cmfb

* ============================================================================
* gm_cell.sp   linearized bias-offset transconductor, 22 uS unit
* ============================================================================
* Iout = (I1 - I3) - (I2 - I4) = 2 K_N V_B Vin. The offset pair M2/M4 takes
* the inputs lowered by V_B and carries the triode resistors M5/M6, whose gate
* the follower M7 sets (A Method to Improve Linearity of a Variable Operating
* Range Transconductor, section 3). outp is the non-inverting output: it sinks
* less current when inp rises.

.subckt gm_cell inp inn outp outn pg ns cmc vcasn ibias vdd vss

* offset shifters
XLSP inp sp pg ns vdd vss level_shifter
XLSN inn sn pg ns vdd vss level_shifter

* quad
XM1A da inp vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM1B da inp vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM3A db inn vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM3B db inn vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM2A db sp  s2  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM2B db sp  s2  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM4A da sn  s4  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM4B da sn  s4  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
*   each device in two halves, the units of the drawn common-centroid
*   array, so every cell uses the model bin of 1.68 to 2 um that the
*   layout draws. The two halves together give K_N = 55 uA/V2, and
*   2 K_N V_B = 22 uS at 0.2 V.

* offset-pair degeneration
XM5 s2 vc vs vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6 s4 vc vs vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
*   triode, sized with M7 on the cell testbench for the flattest Gm over
*   the three corners. The square-law solver, blind to moderate inversion
*   of the offset pair, asks for far less resistance.
XM7  vc vc vs  vss sky130_fd_pr__nfet_01v8 w=3   l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7P vc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.97 l=9 ad=1.44 as=1.44 pd=10.58 ps=10.58
*   beta = 1.2 uA / 18.75 uA. M7 is wide, so it sits near weak inversion and
*   M5/M6 get little gate drive. The higher resistance keeps Gm flatter at
*   ss, -40 C, where the offset pair runs short of range at large V_B.

* tail and cell bias
XMBA ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBC ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTA vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTB vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTC vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTD vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTE vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTF vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTG vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTH vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTI vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTJ vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTK vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTL vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTM vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTN vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTO vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
*   18.75 uA from the 5 uA ibias, so the offset pair keeps range at the
*   large V_B of ss, -40 C
XMN2A pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2B pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2C pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2D pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
*   every device of the three mirrors is one 1.25/4 unit. Drawn as one wide
*   device the tail sat in another model bin than its 5 um diode, and the
*   ratio moved from 3.44 to 3.74 over the corners, more than the CMFB's
*   share could absorb.
XMPD pb pb  vdd vdd sky130_fd_pr__pfet_01v8 w=19.9 l=9 ad=5.77 as=5.77 pd=40.58 ps=40.58

* cascodes
XMCA outn vcasn da vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCB outp vcasn db vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
*   low threshold and wide, so vcasn stays clear of the supply at ss and 1.7 V

* loads
XMLA outn pb  vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=9 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMLB outp pb  vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=9 ad=8.7 as=8.7 pd=60.58 ps=60.58
*   about 7 uA fixed share, long for output resistance. Wide enough that the
*   saturation voltage stays under the 0.4 V left at 1.7 V, 85 C on ff
XMKA outn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMKB outp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
*   about 1.1 uA trimmed by the CMFB, small so its gate line stays fast

.ends gm_cell

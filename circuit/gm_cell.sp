* ============================================================================
* gm_cell.sp   linearized bias-offset transconductor, 33 uS unit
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
XM1C da inp vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM3A db inn vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM3B db inn vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM3C db inn vs  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM2A db sp  s2  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM2B db sp  s2  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM2C db sp  s2  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM4A da sn  s4  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM4B da sn  s4  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
XM4C da sn  s4  vss sky130_fd_pr__nfet_01v8 w=1.75 l=8 ad=0.51 as=0.51 pd=4.08 ps=4.08
*   each device in three 1.75 um units, the units of the drawn common-centroid
*   array, so every cell uses the model bin of 1.68 to 2 um that the
*   layout draws. The three units together give K_N = 82.5 uA/V2, and
*   2 K_N V_B = 33 uS at 0.2 V.

* offset-pair degeneration
XM5A s2 vc vs vss sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5B s2 vc vs vss sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6A s4 vc vs vss sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6B s4 vc vs vss sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
*   triode, sized with M7 on the cell testbench for the flattest Gm over
*   the three corners. The square-law solver, blind to moderate inversion
*   of the offset pair, asks for far less resistance. Two 6/1.6 devices
*   give two thirds of the resistance of one 5/1 in the same model bin,
*   which a single 7.5/1 device would leave.
XM7   vc vc vs  vss sky130_fd_pr__nfet_01v8 w=4.5  l=4 ad=1.31 as=1.31 pd=9.58 ps=9.58
XM7PA vc pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.73 l=9 ad=1.08 as=1.08 pd=8.04 ps=8.04
XM7PB vc pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.73 l=9 ad=1.08 as=1.08 pd=8.04 ps=8.04
*   beta = 1.8 uA / 28.75 uA. M7 is wide, so it sits near weak inversion and
*   M5/M6 get little gate drive. The higher resistance keeps Gm flatter at
*   ss, -40 C, where the offset pair runs short of range at large V_B.

* tail and cell bias
XMBA ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBC ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBE ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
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
XMTP vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTQ vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTR vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTS vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTT vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTU vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTV vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTW vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
*   28.75 uA from the 7.5 uA ibias, so the offset pair keeps range at the
*   large V_B of ss, -40 C. 23 units follow Cs, which grew 1.54 times.
XMN2A pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2B pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2C pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2D pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2E pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2F pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
*   every device of the three mirrors is one 1.25/4 unit. Drawn as one wide
*   device the tail sat in another model bin than its 5 um diode, and the
*   ratio moved from 3.44 to 3.74 over the corners, more than the CMFB's
*   share could absorb.
XMPD pb pb  vdd vdd sky130_fd_pr__pfet_01v8 w=29.85 l=9 ad=8.66 as=8.66 pd=60.28 ps=60.28

* cascodes
XMCA outn vcasn da vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCB outp vcasn db vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
*   low threshold and wide, so vcasn stays clear of the supply at ss and 1.7 V

* loads
XMLA outn pb  vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=9 ad=13.05 as=13.05 pd=90.58 ps=90.58
XMLB outp pb  vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=9 ad=13.05 as=13.05 pd=90.58 ps=90.58
*   about 10.5 uA fixed share, long for output resistance. Wide enough that the
*   saturation voltage stays under the 0.4 V left at 1.7 V, 85 C on ff
XMKA outn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=3  l=4 ad=0.87 as=0.87 pd=6.58  ps=6.58
XMKB outp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=3  l=4 ad=0.87 as=0.87 pd=6.58  ps=6.58
*   about 1.65 uA trimmed by the CMFB, small so its gate line stays fast.
*   At 3 um it sits in the model bin of the CMFB's 4/4 diode.

.ends gm_cell

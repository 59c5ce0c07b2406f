* cut-down netlist for the matching bench's parsers
.subckt gm_cell inp inn outp outn pg ns cmc vcasn ibias vdd vss
XMBA ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMBB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTA vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTB vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMTC vs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMN2A pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
.ends gm_cell
.subckt biquad n1p n1n vss
XC1p01 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p02 n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1n01 n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XC1p03 n1p vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends biquad

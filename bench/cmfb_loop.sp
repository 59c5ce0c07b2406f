cmfb_loop testbench: output common-mode loop gain of the n2 node
* ============================================================================
* cmfb_loop.sp   CMFB loop gain by double injection at cmc
* ============================================================================
* The n2 node of the biquad is rebuilt here with the same cells, C2 units,
* the ADC load and the wire estimate, so the loop can be opened at cmc.

.param code=32

* supply, code, common mode, bias
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vvcm vcms 0 1.3
rvcm vcms vcm 1k
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vcm vdd 0 trim_dac

* the n2 node: G2 driven from n1, G3b across the node
vn1 n1 0 1.3
rn1p n1 n1p 1k
rn1n n1 n1n 1k
xg2  n1p  n1n  outp outn pg ns cmc vcasn ib2 vdd 0 gm_cell
xg3b outp outn outn outp pg ns cmc vcasn ib3 vdd 0 gm_cell
xcm  outp outn cmo vcm ib6 vdd 0 cmfb
xc2p1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2p2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2p3 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2p4 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2p5 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2p6 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2p7 outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n3 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n4 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n5 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n6 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xc2n7 outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
cadcp outp 0 0.5p
cadcn outn 0 0.5p
cwp outp 0 20f
cwn outn 0 20f

* injection at the CMFB output
vz cmc cmo dc 0 ac 0
iz 0 cmc dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
print v(outp) v(outn) v(vcm) v(cmo)
alter vz acmag=1
alter iz acmag=0
ac dec 20 1k 1g
let tv = -v(cmo)/v(cmc)
alter vz acmag=0
alter iz acmag=1
ac dec 20 1k 1g
let ti = i(vz)/(1 - i(vz))
let tvv = ac1.tv
let loopgain = (tvv*ti - 1)/(tvv + ti + 2)
wrdata loop.txt loopgain
.endc
.end

gm_cell testbench: Gm, its deviation, the node loss and the quad's saturation margin
* ============================================================================
* gm_cell.sp   unit transconductor DC, loss and headroom at a trim code
* ============================================================================

.param code=32
.param vcm_in=1.3
.param vcm_out=1.3

* supply, code and common mode
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vvcm vcms 0 1.3
rvcm vcms vcm 1k

* bias, DAC, cell and its CMFB
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vcm vdd 0 trim_dac
xcell inp inn outp outn pg ns cmc vcasn ib2 vdd 0 gm_cell
xcm outp outn cmc vcm ib6 vdd 0 cmfb
* the CMFB was sized for two cells, a second one holds the same load
xcell2 inp2 inn2 outp2 outn2 pg ns cmc vcasn ib4 vdd 0 gm_cell
vi2p inp2 0 {vcm_out}
vi2n inn2 0 {vcm_out}
vo2p outp2 0 {vcm_out}
vo2n outn2 0 {vcm_out}

* input through the source resistance
vid id 0 0
vicm icm 0 {vcm_in}
bip ip 0 v=v(icm)+v(id)/2
bin in 0 v=v(icm)-v(id)/2
rip ip inp 1k
rin in inn 1k

* outputs held to read the current
vod od 0 0
voc ocm 0 {vcm_out}
bop opf 0 v=v(ocm)+v(od)/2
bon onf 0 v=v(ocm)-v(od)/2
vop outp opf 0
von outn onf 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Gm and its deviation
dc vid -0.2 0.2 0.0025
let iout = i(vop) - i(von)
wrdata gm_dc.txt iout
let gm = deriv(iout)
let gm_us = 1e6*gm[80]
print gm_us

* node loss
alter vid dc=0
dc vod -0.05 0.05 0.005
let iloss = i(vop) - i(von)
let gout = deriv(iloss)
let loss_pct = 100*abs(gout[10])/(dc1.gm_us*1e-6)
print loss_pct

* quad saturation over the input common-mode range
alter vod dc=0
save @m.xcell.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcell.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcell.xm3a.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcell.xm4a.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
dc vicm 1.2 1.4 0.1
let margin1 = @m.xcell.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcell.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = @m.xcell.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcell.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let margin3 = @m.xcell.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xcell.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let margin4 = @m.xcell.xm4a.msky130_fd_pr__nfet_01v8[vds] - @m.xcell.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
let worst = vector(4)
let worst[0] = vecmin(margin1)
let worst[1] = vecmin(margin2)
let worst[2] = vecmin(margin3)
let worst[3] = vecmin(margin4)
let sat_margin_mv = 1000*vecmin(worst)
print sat_margin_mv
.endc
.end

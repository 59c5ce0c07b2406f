gm_cell testbench: Gm, its deviation and the node loss at one code
* ============================================================================
* gm_cell.sp   unit transconductor DC and loss at a trim code
* ============================================================================

.param code=32
.param vcm_in=1.3

* supply and code
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp

* bias, DAC, cell and its CMFB
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vdd 0 trim_dac
xcell inp inn outp outn pg ns cmc vcasn ib2 vdd 0 gm_cell
xcm outp outn cmc vcm ib3 vdd 0 cmfb
* the CMFB was sized for two cells, a second one holds the same load
xcell2 inp2 inn2 outp2 outn2 pg ns cmc vcasn ib4 vdd 0 gm_cell
vi2p inp2 0 {vcm_in}
vi2n inn2 0 {vcm_in}
vo2p outp2 0 {vcm_in}
vo2n outn2 0 {vcm_in}

* input through the source resistance
vid id 0 0
ecm icm 0 vol={vcm_in}
bip ip 0 v=v(icm)+v(id)/2
bin in 0 v=v(icm)-v(id)/2
rip ip inp 1k
rin in inn 1k

* outputs held to read the current
vod od 0 0
bop opf 0 v=v(icm)+v(od)/2
bon onf 0 v=v(icm)-v(od)/2
vop outp opf 0
von outn onf 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vid -0.2 0.2 0.0025
let iout = i(vop) - i(von)
wrdata gm_dc.txt iout
let gm = deriv(iout)
let gm_us = 1e6*gm[80]
print gm_us
alter vid dc=0
dc vod -0.05 0.05 0.005
let iloss = i(vop) - i(von)
let gout = deriv(iloss)
let loss_pct = 100*abs(gout[10])/(dc1.gm_us*1e-6)
print loss_pct
.endc
.end

gm_cell testbench: Gm, its deviation and the node loss at one code
* ============================================================================
* gm_cell.sp   unit transconductor DC and loss at a trim code
* ============================================================================

.param code=32
.param vcm_in=1.3
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}

* supply and code
vsup vdd 0 {vdd}
vc0 c0 0 {b0}
vc1 c1 0 {b1}
vc2 c2 0 {b2}
vc3 c3 0 {b3}
vc4 c4 0 {b4}
vc5 c5 0 {b5}

* bias, DAC, cell and its CMFB
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg vdd 0 trim_dac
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

* outputs held at the common mode to read the current
vop outp 0 {vcm_in}
von outn 0 {vcm_in}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
print v(xbias.pb) v(xbias.n1) v(xbias.su) v(xbias.rs) v(ib0) v(ns) v(ib2)
print v(ib3) v(cmc) @m.xcm.xmcd.msky130_fd_pr__pfet_01v8[id] @m.xcm.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcm.xmt.msky130_fd_pr__pfet_01v8[id]
print v(xcm.avg) v(xcm.fr) v(xcm.fp) v(xcm.ya) v(xcm.yb) v(xcm.tp) v(xcm.pt)
print v(vcm) v(vcasn) v(xcell.vs) v(xcell.da) v(xcell.sp) v(xcell.vc) v(cmc) v(pg) v(ns) v(xdac.vbp) v(xdac.vbn) v(xdac.rep)
print @m.xcell.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcell.xm2.msky130_fd_pr__nfet_01v8[id]
let vb = v(xdac.vbp)-v(xdac.vbn)
let vshift = v(inp)-v(xcell.sp)
print vb vshift
dc vid -0.2 0.2 0.005
let iout = i(vop) - i(von)
wrdata gm_dc.txt iout
let gm = deriv(iout)
let gm0 = gm[40]
print gm0
.endc
.end

dac testbench: V_B of the filter's shifters against the DAC's I R, and vcm
* ============================================================================
* dac.sp   trim DAC and shifter replica loaded by four cells
* ============================================================================

.param code=32

* supply, code and common mode
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vvcm vcms 0 1.3 ac 1
rvcm vcms vcm 1k

* bias and the filter's DAC
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vcm vdd 0 trim_dac

* the four cells of the biquad
vin in 0 1.3
vout out 0 1.3
xg1  in in out out pg ns cmc vcasn ib2 vdd 0 gm_cell
xg2  in in out out pg ns cmc vcasn ib3 vdd 0 gm_cell
xg3a in in out out pg ns cmc vcasn ib4 vdd 0 gm_cell
xg3b in in out out pg ns cmc vcasn ib5 vdd 0 gm_cell
xcm  out out cmc vcm ib6 vdd 0 cmfb

.control
option numdgt=7

* V_B against I R
op
let vcm_v = v(vcm)
let vb = v(in) - (v(xg1.sp) + v(xg1.sn))/2
let ir = v(xdac.vbp) - v(xdac.vbn)
let vb_error_pct = 100*(vb/ir - 1)
let replica_sink_margin_mv = 1000*(@m.xdac.xmsr.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmsr.msky130_fd_pr__nfet_01v8[vdsat])
print vcm_v vb ir vb_error_pct replica_sink_margin_mv

* vcm buffer, closed loop
ac dec 20 1k 1g
let buffer_db = db(v(xdac.vbp)/v(vcm))
let buffer_peak_db = vecmax(buffer_db)
print buffer_peak_db
.endc
.end

whole testbench: power-up, calibration, then a 100 kHz tone
* ============================================================================
* whole.sp   whole circuit from the supply ramp to filtering
* ============================================================================

.include $ROOT/circuit/biquad.sp
.include $ROOT/circuit/calibration.sp
.include $ROOT/circuit/claritytune.sp
.model cal_search_cosim d_cosim simulation="$ROOT/build/cosim/cal_search.so"

.param tramp=2u
.param ftone=100k
.param atone=50m
.param vcm_in=1.3
.param vref=0.1

* supply through its own resistance
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 1
csup vdd 0 1n

* clock, reset and reference through source impedances
vclk clks 0 pulse(0 {vdd} 1u 1n 1n 124n 250n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {tramp} 0 {tramp+1n} {vdd})
rrst rsts rst_n 100
vrefp refps 0 {vcm_in+vref/2}
vrefn refns 0 {vcm_in-vref/2}
rrefp refps refp 100
rrefn refns refn 100
crefp refp 0 10p
crefn refn 0 10p
vvcm vcms 0 {vcm_in}
rvcm vcms vcm 1k

* tone, 200 mVpp differential
vinp sigp 0 sin({vcm_in} {atone} {ftone})
vinn sign 0 sin({vcm_in} {-atone} {ftone})
rinp sigp inp 1k
rinn sign inn 1k

* device under test and the ADC input
xdut inp inn outp outn clk rst_n 0 refp refn vcm done c0 c1 c2 c3 c4 c5 vdd 0 claritytune
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(inp) v(inn) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) i(vsup) v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.cmp) v(xdut.xcal.strobe)
tran 5n 50u 0 10n
rusage trantime tranpoints
meas tran tdone when v(done)=0.9 rise=1
let cal_time_us = (tdone - 2e-6)*1e6
print cal_time_us
meas tran icalib avg i(vsup) from=4u to=22u
meas tran ifilter avg i(vsup) from=30u to=50u
let idd_ua = 1e6*max(abs(icalib), abs(ifilter))
print idd_ua
meas tran b0 find v(c0) at=49u
meas tran b1 find v(c1) at=49u
meas tran b2 find v(c2) at=49u
meas tran b3 find v(c3) at=49u
meas tran b4 find v(c4) at=49u
meas tran b5 find v(c5) at=49u
let code = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9) + 32*(b5 gt 0.9)
print code
wrdata tone.txt v(outp) v(outn) v(inp) v(inn)
wrdata cal.txt v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.cmp) v(xdut.xcal.strobe) v(done)
.endc
.end

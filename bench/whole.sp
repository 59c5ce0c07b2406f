whole testbench: power-up, calibration on a fast clock, tone, then a retune on the nominal clock
* ============================================================================
* whole.sp   whole circuit from the supply ramp to a retune in service
* ============================================================================
* The clock runs 5% fast from power-up, so the first search selects a code B
* that is wrong for the nominal clock. The clock then returns to 4 MHz and a
* retune selects code C while the 100 kHz tone keeps running.

.include $ROOT/circuit/biquad.sp
.include $ROOT/circuit/calibration.sp
.include $ROOT/circuit/claritytune.sp
.model cal_search_cosim d_cosim simulation="$ROOT/build/cosim/cal_search.so"

* ----------------------------------------------------------------------------
* Power-up order and timing
* ----------------------------------------------------------------------------
* supply, then reference and common mode, then clock, then reset release
* once the reference pins have settled within 0.1%, 7 RC of their source
.param tramp    = 2u
.param tref     = 2.2u
.param tclk     = 2.5u
.param trelease = 9.5u
.param pfast    = {250n/1.05}
.param pslow    = 250n
.param tswitch  = {tclk + 168.75*pfast}
.param tretune  = 44u
.param tstop    = 90u
.csparam trelease = {trelease}
.csparam tretune  = {tretune}
.csparam tstop    = {tstop}

.param ftone  = 100k
.param atone  = 50m
.param vcm_in = 1.3
.param vref   = 0.1

* supply through its own resistance
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 1
csup vdd 0 1n

* reference and common-mode pins at their stated sources
vrefp refps 0 pwl(0 0 {tramp} 0 {tref} {vcm_in+vref/2})
vrefn refns 0 pwl(0 0 {tramp} 0 {tref} {vcm_in-vref/2})
rrefp refps refp 1k
rrefn refns refn 1k
crefp refp 0 1n
crefn refn 0 1n
vvcm vcms 0 pwl(0 0 {tramp} 0 {tref} {vcm_in})
rvcm vcms vcm 1k

* clock, 5% fast until tswitch and nominal after it
* Both pulses are low at tswitch, so the change makes no short pulse.
vfast fast 0 pulse(0 {vdd} {tclk} 1n 1n {pfast/2-1n} {pfast})
vslow slow 0 pulse(0 {vdd} {tswitch+pslow/4} 1n 1n {pslow/2-1n} {pslow})
bclk clks 0 v = v(fast)*(1 - u(time - {tswitch})) + v(slow)*u(time - {tswitch})
rclk clks clk 50

* reset and retune
vrst rsts 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrst rsts rst_n 100
vret rets 0 pwl(0 0 {tretune} 0 {tretune+1n} {vdd} {tretune+1u} {vdd} {tretune+1u+1n} 0)
rret rets retune 100

* tone, 200 mVpp differential
vinp sigp 0 sin({vcm_in} {atone} {ftone})
vinn sign 0 sin({vcm_in} {-atone} {ftone})
rinp sigp inp 1k
rinn sign inn 1k

* device under test and the ADC input
xdut inp inn outp outn clk rst_n retune refp refn vcm done c0 c1 c2 c3 c4 c5 vdd 0 claritytune
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(inp) v(inn) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) i(vsup)
+ v(xdut.pgf) v(xdut.ns) v(xdut.hold) v(xdut.xcore.xcore.xg1_sp) v(xdut.xcore.xcore.xg1_sn)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.cmp) v(xdut.xcal.strobe)
tran 5n $&tstop 0 10n
rusage trantime tranpoints

* ----------------------------------------------------------------------------
* Power-up calibration
* ----------------------------------------------------------------------------
meas tran tdone when v(done)=0.9 rise=1
let cal_time_us = (tdone - trelease)*1e6
print cal_time_us

let tcode = tretune - 0.5u
meas tran b0 find v(c0) at=$&tcode
meas tran b1 find v(c1) at=$&tcode
meas tran b2 find v(c2) at=$&tcode
meas tran b3 find v(c3) at=$&tcode
meas tran b4 find v(c4) at=$&tcode
meas tran b5 find v(c5) at=$&tcode
let code_b = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9) + 32*(b5 gt 0.9)
print code_b

* ----------------------------------------------------------------------------
* Retune
* ----------------------------------------------------------------------------
meas tran tretuned when v(done)=0.9 rise=2
let retune_us = (tretuned - tretune)*1e6
print retune_us

let tcode = tstop - 0.5u
meas tran b0 find v(c0) at=$&tcode
meas tran b1 find v(c1) at=$&tcode
meas tran b2 find v(c2) at=$&tcode
meas tran b3 find v(c3) at=$&tcode
meas tran b4 find v(c4) at=$&tcode
meas tran b5 find v(c5) at=$&tcode
let code = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9) + 32*(b5 gt 0.9)
let code_shift = code_b - code
print code code_shift

* V_B of G1, read as the mean of its two shifters, so the tone cancels. One
* DAC step is the move from B to C over their difference, in the same run.
let vb_filter = (v(inp) + v(inn) - v(xdut.xcore.xcore.xg1_sp) - v(xdut.xcore.xcore.xg1_sn))/2
meas tran vb_request find vb_filter at=$&tretune
meas tran vb_high max vb_filter from=$&tretune to=$&tretuned
meas tran vb_low min vb_filter from=$&tretune to=$&tretuned
meas tran vb_final find vb_filter at=$&tcode
* For the record only: these peaks also hold the tone's even-order residue
* in the mean of the two shifters. The row's figure comes from the post
* script, which takes each point against the same tone phase before the
* request.
let vb_peak_mv = 1e3*max(abs(vb_high - vb_request), abs(vb_low - vb_request))
print vb_peak_mv
if code_shift ne 0
  let vb_peak_step_mv = 1e3*abs(vb_final - vb_request)/abs(code_shift)
  let vb_peak_steps = vb_peak_mv/vb_peak_step_mv
  print vb_peak_step_mv vb_peak_steps
else
  echo "retune: B equals C, so the filter's V_B move has no step to be read in"
end

* the held gate and the shifters' sink line, for the record
meas tran pgf_request find v(xdut.pgf) at=$&tretune
meas tran pgf_high max v(xdut.pgf) from=$&tretune to=$&tretuned
meas tran pgf_low min v(xdut.pgf) from=$&tretune to=$&tretuned
meas tran ns_request find v(xdut.ns) at=$&tretune
meas tran ns_high max v(xdut.ns) from=$&tretune to=$&tretuned
meas tran ns_low min v(xdut.ns) from=$&tretune to=$&tretuned
let pgf_move_mv = 1e3*max(abs(pgf_high - pgf_request), abs(pgf_low - pgf_request))
let ns_move_mv = 1e3*max(abs(ns_high - ns_request), abs(ns_low - ns_request))
print pgf_move_mv ns_move_mv

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
let tfrom = trelease + 1u
let tto = tdone - 0.5u
meas tran icalib avg i(vsup) from=$&tfrom to=$&tto
let tfrom = tretune + 2u
let tto = tretuned - 0.5u
meas tran iretune avg i(vsup) from=$&tfrom to=$&tto
let tfrom = tretuned + 5u
meas tran ifilter avg i(vsup) from=$&tfrom to=$&tstop
let idd_ua = 1e6*max(max(abs(icalib), abs(iretune)), abs(ifilter))
print idd_ua

wrdata tone.txt v(outp) v(outn) v(inp) v(inn)
wrdata cal.txt v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.cmp) v(xdut.xcal.strobe) v(done)
wrdata retune.txt v(xdut.pgf) v(xdut.ns) v(xdut.hold) v(done) v(outp) v(outn) vb_filter v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.endc
.end

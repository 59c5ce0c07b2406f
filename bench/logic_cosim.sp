calibration logic co-simulation through a whole search
* ============================================================================
* logic_cosim.sp   cal_logic search against a stand-in comparator
* ============================================================================

.model cal_search_cosim d_cosim simulation="$ROOT/build/cosim/cal_search.so"

.param target  = 43.4
.param period  = 250n
.param release = 1.1u

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0

vclock  clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock  clk_source clk 100
vreset  rst_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset  rst_source rst_n 100

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xlogic clk rst_n 0 cmp code0 code1 code2 code3 code4 code5 done
+ ch_reset chop strobe sc_enable power_down half hold vdd vss cal_logic

* ----------------------------------------------------------------------------
* Stand-in comparator
* ----------------------------------------------------------------------------
* Every trial below 43.4 units is answered with cmp = 1, so the search must
* end on 43. The switch and capacitor form a latch that is transparent during
* strobe and holds cmp afterwards, as the StrongARM and its SR latch do.
btrial  trial 0 v = (v(code0) > {vdd/2} ? 1 : 0) + (v(code1) > {vdd/2} ? 2 : 0)
+                 + (v(code2) > {vdd/2} ? 4 : 0) + (v(code3) > {vdd/2} ? 8 : 0)
+                 + (v(code4) > {vdd/2} ? 16 : 0) + (v(code5) > {vdd/2} ? 32 : 0)
bwant   want 0 v = v(trial) < {target} ? {vdd} : 0
slatch  want held strobe 0 latch_switch
chold   held 0 1p
.model  latch_switch sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
ecmp    cmp_source 0 held 0 1
rcmp    cmp_source cmp 1k
ccmp    cmp 0 50f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(trial) v(done) v(strobe) v(half) v(rst_n)
tran 1n 24u

let threshold = v(vdd)[0] / 2
meas tran reset_code find v(trial) at=0.5u
meas tran reset_half find v(half)  at=0.5u
meas tran release_at when v(rst_n)=$&threshold rise=1
meas tran done_at    when v(done)=$&threshold rise=1
meas tran trial1     find v(trial) when v(strobe)=$&threshold rise=1
meas tran trial2     find v(trial) when v(strobe)=$&threshold rise=2
meas tran trial3     find v(trial) when v(strobe)=$&threshold rise=3
meas tran trial4     find v(trial) when v(strobe)=$&threshold rise=4
meas tran trial5     find v(trial) when v(strobe)=$&threshold rise=5
meas tran trial6     find v(trial) when v(strobe)=$&threshold rise=6
meas tran final_code find v(trial) at=23.9u
meas tran half_after find v(half) at=23.9u

let done_us    = (done_at - release_at) * 1e6
let code_error = final_code - 43
echo "done_us = $&done_us"
echo "final_code = $&final_code"
echo "code_error = $&code_error"
.endc

.end

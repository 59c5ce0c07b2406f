StrongARM decisions at small inputs and clock-to-output delay
* ============================================================================
* strongarm.sp   decisions at +/-1 mV and +/-10 mV, and delay
* ============================================================================

.param common = 1.3

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0

vclock clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclock clk_source clk 100

* Differential input, changed while clk is low: -10, +1, -1, +10, -10 mV
vdiff diff 0 pwl(0 -10m 249n -10m 250n 1m 499n 1m 500n -1m 749n -1m
+                750n 10m 999n 10m 1000n -10m)
binp inp_source 0 v = {common} + v(diff) / 2
binn inn_source 0 v = {common} - v(diff) / 2
rinp inp_source inp 1k
rinn inn_source inn 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xcompare inp inn clk outp outn vdd vss strongarm
cloadp outp 0 5f
cloadn outn 0 5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) vsupply#branch
tran 0.05n 1.25u

let threshold = v(vdd)[0] / 2
meas tran decision_p1mv  find v(outp) at=490n
meas tran decision_m1mv  find v(outp) at=740n
meas tran decision_p10mv find v(outp) at=990n
meas tran decision_m10mv find v(outp) at=1240n
meas tran clock_1mv   when v(clk)=$&threshold  rise=2
meas tran output_1mv  when v(outp)=$&threshold rise=1 td=300n
meas tran clock_10mv  when v(clk)=$&threshold  rise=4
meas tran output_10mv when v(outp)=$&threshold rise=1 td=800n
meas tran supply_idle avg vsupply#branch from=1.15u to=1.24u

let outp_p1mv     = floor(decision_p1mv / v(vdd)[0] + 0.5)
let outp_m1mv     = floor(decision_m1mv / v(vdd)[0] + 0.5)
let outp_p10mv    = floor(decision_p10mv / v(vdd)[0] + 0.5)
let outp_m10mv    = floor(decision_m10mv / v(vdd)[0] + 0.5)
let delay_1mv_ns  = (output_1mv  - clock_1mv)  * 1e9
let delay_10mv_ns = (output_10mv - clock_10mv) * 1e9
let idle_ua       = -supply_idle * 1e6
echo "outp_p1mv = $&outp_p1mv"
echo "outp_m1mv = $&outp_m1mv"
echo "outp_p10mv = $&outp_p10mv"
echo "outp_m10mv = $&outp_m10mv"
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "delay_10mv_ns = $&delay_10mv_ns"
echo "idle_ua = $&idle_ua"
.endc

.end

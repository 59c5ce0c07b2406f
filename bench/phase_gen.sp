phase generator gaps and duty into switch loads
* ============================================================================
* phase_gen.sp   non-overlap gaps and duty of phase_gen
* ============================================================================

.param period = 250n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vsignal mid 0 1.3

vclock  clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock  clk_source clk 100
venable enable_source 0 pwl(0 0 1.05u 0 1.051u {vdd})
renable enable_source enable 100

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xphase clk enable phi1 phi1b phi2 phi2b vdd vss phase_gen

* ----------------------------------------------------------------------------
* Switch loads
* ----------------------------------------------------------------------------
* One transmission gate per phase with the total switch width of the
* calibration path, channel held at the reference common mode
xload1n mid phi1  mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xload1p mid phi1b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xload2n mid phi2  mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2p mid phi2b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
+ ad=23.2 as=23.2 pd=160.58 ps=160.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1b) v(phi2) v(phi2b) vsupply#branch
tran 0.1n 3u

let threshold = v(vdd)[0] / 2
meas tran phi1_on   when v(phi1)=$&threshold  rise=1 td=2.05u
meas tran phi1_off  when v(phi1)=$&threshold  fall=1 td=2.05u
meas tran phi1b_off when v(phi1b)=$&threshold rise=1 td=2.05u
meas tran phi2_on   when v(phi2)=$&threshold  rise=1 td=2.05u
meas tran phi2_off  when v(phi2)=$&threshold  fall=1 td=2.2u
meas tran phi2b_off when v(phi2b)=$&threshold rise=1 td=2.2u
meas tran phi1_next when v(phi1)=$&threshold  rise=2 td=2.05u
meas tran supply_mean avg vsupply#branch from=2u to=3u
meas tran idle_phi1 max v(phi1) from=0.2u to=1u
meas tran idle_phi2 max v(phi2) from=0.2u to=1u

* Each gap runs from the later edge of the phase turning off (its PMOS gate)
* to the earlier edge of the phase turning on (its NMOS gate).
let period      = phi1_next - phi1_on
let gap_1to2_ns = (phi2_on - phi1b_off) * 1e9
let gap_2to1_ns = (phi1_next - phi2b_off) * 1e9
let duty1_pct   = (phi1_off - phi1_on) / period * 100
let duty2_pct   = (phi2_off - phi2_on) / period * 100
let skew1_ps    = (phi1b_off - phi1_off) * 1e12
let skew2_ps    = (phi2b_off - phi2_off) * 1e12
let idd_ua      = -supply_mean * 1e6
let idle_high_v = max(idle_phi1, idle_phi2)
echo "gap_1to2_ns = $&gap_1to2_ns"
echo "gap_2to1_ns = $&gap_2to1_ns"
echo "duty1_pct = $&duty1_pct"
echo "duty2_pct = $&duty2_pct"
echo "skew1_ps = $&skew1_ps"
echo "skew2_ps = $&skew2_ps"
echo "idd_ua = $&idd_ua"
echo "idle_high_v = $&idle_high_v"
.endc

.end

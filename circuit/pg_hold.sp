* ============================================================================
* pg_hold.sp   track and hold of the filter's shifter gate
* ============================================================================
* hold = 0 passes pg to pgf. hold = 1 isolates pgf, which then keeps the
* filter's V_B on the hold capacitor while a retune walks the DAC.

.subckt pg_hold pg pgf hold vdd vss

* complement
XIP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* transmission gate
XSN pg holdb pgf vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP pg hold  pgf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
*   pg spans 0.33 to 1.15 V over the codes at the sign-off corners. The NMOS
*   carries the track at every code, the PMOS only from about 1 V (ff, hot,
*   high codes).
*   The switch's 6 to 76 kOhm and the hold capacitor load the replica loop
*   while the hold is closed. The DAC's own compensation keeps the loop
*   stable with the hold open too.
*   Off, each gate sits at least 0.3 V beyond its channel, so the channel
*   leaks far less than the junctions wherever pg walks.

* charge-injection dummies, half the switch and on the opposite phase
XDN pgf hold  pgf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP pgf holdb pgf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
*   XDN turns on before XSN turns off, since holdb lags hold by the
*   inverter, so the NMOS channel charge is taken up by the dummy.

* hold capacitor, five 0.4 pF units to vdd
* The PMOS gates that pgf drives have their sources on vdd, so the held
* voltage is kept against vdd. With 2 pF, 1.4 to 1.6% of a supply step reaches
* the held gate-source voltage, and the opening step stays under 0.02 DAC step.
XCH1 pgf vdd sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCH2 pgf vdd sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCH3 pgf vdd sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCH4 pgf vdd sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCH5 pgf vdd sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

.ends pg_hold

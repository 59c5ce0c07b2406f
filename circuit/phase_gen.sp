* ============================================================================
* phase_gen.sp   non-overlapping two-phase clock from kit standard cells
* ============================================================================

.subckt phase_gen clk enable phi1 phi1b phi2 phi2b vdd vss

* ----------------------------------------------------------------------------
* Clock inversion
* ----------------------------------------------------------------------------
* inv_1: drives one NAND input only
xclock_invert clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------
* nand3_1: gates clk with enable and with phase 2 confirmed off
xphase1_gate  clk enable phase2_off vss vss vdd vdd phase1_n sky130_fd_sc_hd__nand3_1
* inv_4: about 70 fF of switch NMOS gates at sub-ns edges
xphase1_drive phase1_n vss vss vdd vdd phi1 sky130_fd_sc_hd__inv_4
* inv_2: fast into the larger complement driver, to keep phi1b close to phi1
xphase1_split phase1_n vss vss vdd vdd phase1_p sky130_fd_sc_hd__inv_2
* inv_8: about 140 fF of switch PMOS gates, twice the phi1 load
xphase1_drive_b phase1_p vss vss vdd vdd phi1b sky130_fd_sc_hd__inv_8

* The gap is timed from phi1b, the later of the pair, so phase 2 starts only
* once both devices of every phase 1 switch are off. Two clkdlybuf4s50 give
* 0.84 ns at ff_hot and 1.49 ns at ss_cold with few edges per clock. The
* kit's dlygate4sd3 is unusable here, because its pfet_01v8_hvt at L = 0.5 um
* stops the ss model with Pclm < 0.
xphase1_delay1 phi1b          vss vss vdd vdd phase1_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
xphase1_delay2 phase1_delayed vss vss vdd vdd phase1_off     sky130_fd_sc_hd__clkdlybuf4s50_1

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------
* Same sizes as phase 1
xphase2_gate  clk_b enable phase1_off vss vss vdd vdd phase2_n sky130_fd_sc_hd__nand3_1
xphase2_drive phase2_n vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_4
xphase2_split phase2_n vss vss vdd vdd phase2_p sky130_fd_sc_hd__inv_2
xphase2_drive_b phase2_p vss vss vdd vdd phi2b sky130_fd_sc_hd__inv_8

xphase2_delay1 phi2b          vss vss vdd vdd phase2_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
xphase2_delay2 phase2_delayed vss vss vdd vdd phase2_off     sky130_fd_sc_hd__clkdlybuf4s50_1

.ends phase_gen

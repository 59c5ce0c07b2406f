* ============================================================================
* cal_logic.sp   calibration search co-simulated with d_cosim
* ============================================================================

.subckt cal_logic clk rst_n retune cmp code0 code1 code2 code3 code4 code5 done
+ ch_reset chop strobe sc_enable power_down half hold vdd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
ainputs [%vd(retune vss) %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)]
+ [retune_d cmp_d rst_n_d clk_d]
+ cal_logic_in
.model cal_logic_in adc_bridge in_low=0.9 in_high=0.9
+ rise_delay=0.1n fall_delay=0.1n

* ----------------------------------------------------------------------------
* Search model
* ----------------------------------------------------------------------------
* The testbench supplies the .model card of cal_search_cosim, because the
* library path is only known from the project root at run time. d_cosim
* takes each vector from its MSB down.
asearch [retune_d cmp_d rst_n_d clk_d]
+ [hold_d half_d power_down_d sc_enable_d strobe_d chop_d ch_reset_d done_d
+  code5_d code4_d code3_d code2_d code1_d code0_d] cal_search_cosim

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
aoutputs [code0_d code1_d code2_d code3_d code4_d code5_d done_d ch_reset_d
+         chop_d strobe_d sc_enable_d power_down_d half_d hold_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a done_a ch_reset_a
+  chop_a strobe_a sc_enable_a power_down_a half_a hold_a] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0
+ t_rise=0.2n t_fall=0.2n

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Kit buffers give every edge into the analog blocks a real gate edge.
xbuffer_code0      code0_a      vss vss vdd vdd code0      sky130_fd_sc_hd__buf_2
xbuffer_code1      code1_a      vss vss vdd vdd code1      sky130_fd_sc_hd__buf_2
xbuffer_code2      code2_a      vss vss vdd vdd code2      sky130_fd_sc_hd__buf_2
xbuffer_code3      code3_a      vss vss vdd vdd code3      sky130_fd_sc_hd__buf_2
xbuffer_code4      code4_a      vss vss vdd vdd code4      sky130_fd_sc_hd__buf_2
xbuffer_code5      code5_a      vss vss vdd vdd code5      sky130_fd_sc_hd__buf_2
xbuffer_done       done_a       vss vss vdd vdd done       sky130_fd_sc_hd__buf_2
xbuffer_ch_reset   ch_reset_a   vss vss vdd vdd ch_reset   sky130_fd_sc_hd__buf_2
xbuffer_chop       chop_a       vss vss vdd vdd chop       sky130_fd_sc_hd__buf_2
xbuffer_strobe     strobe_a     vss vss vdd vdd strobe     sky130_fd_sc_hd__buf_2
xbuffer_sc_enable  sc_enable_a  vss vss vdd vdd sc_enable  sky130_fd_sc_hd__buf_2
xbuffer_power_down power_down_a vss vss vdd vdd power_down sky130_fd_sc_hd__buf_2
xbuffer_half       half_a       vss vss vdd vdd half       sky130_fd_sc_hd__buf_2
xbuffer_hold       hold_a       vss vss vdd vdd hold       sky130_fd_sc_hd__buf_2

.ends cal_logic

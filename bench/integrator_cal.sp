integrator, SC reference and master stand-in through one calibration bit
* ============================================================================
* integrator_cal.sp   one bit of Gm against fclk Cs, with a planted offset
* ============================================================================

.param period   = 250n
.param first    = 20n
.param lead     = 4
.param vcm_ref  = 1.3
.param vref     = 0.1
.param gm_error = 0

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Rising clock edges fall at first + n period. The logic outputs follow an
* edge by 1 ns. Reset is held for lead cycles before the bit starts.
.param release  = {first + (lead+3)*period + 1n}
.param chop_on  = {first + (lead+7)*period + 1n}
.param strobe   = {first + (lead+11)*period + 1n}
.param sampled  = {first + (lead+10)*period + 128.5n}
.param dumped   = {first + (lead+11)*period + 3n}
.param stop     = {strobe + 10n}
.csparam release = {release}
.csparam strobe  = {strobe}
.csparam sampled = {sampled}
.csparam dumped  = {dumped}
.csparam stop    = {stop}

* ----------------------------------------------------------------------------
* Master stand-in
* ----------------------------------------------------------------------------
* Balance is fclk Cs vref/2 per side, with Cs from the PDK's own MIM values,
* so gm_error is the error of the master's Gm against fclk Cs.
.param cs_side  = {14*sw_cap_mim_ca*(13.99 + sw_cap_mim_dw*1e6)**2}
.param i_master = {cs_side*vref/2/period*(1 + gm_error)}

* ----------------------------------------------------------------------------
* Supply, bias and references
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vintsup vdd_int vdd 0
ibias   vdd_int ibias 5u

vcm_src vcm_s 0 {vcm_ref}
rcm     vcm_s vcm 1k
vrefp_s refp_s 0 {vcm_ref+vref/2}
vrefn_s refn_s 0 {vcm_ref-vref/2}
rrefp   refp_s refp 100
rrefn   refn_s refn 100

* ----------------------------------------------------------------------------
* Phases and controls
* ----------------------------------------------------------------------------
* phi1 while the clock is high, phi2 while it is low, 4.5 ns gaps
vphi1   phi1_s  0 pulse(0 {vdd} {first+5n}   0.5n 0.5n 120.5n {period})
vphi1b  phi1b_s 0 pulse({vdd} 0 {first+5n}   0.5n 0.5n 120.5n {period})
vphi2   phi2_s  0 pulse(0 {vdd} {first+131n} 0.5n 0.5n 119.5n {period})
vphi2b  phi2b_s 0 pulse({vdd} 0 {first+131n} 0.5n 0.5n 119.5n {period})
rphi1   phi1_s  phi1  100
rphi1b  phi1b_s phi1b 100
rphi2   phi2_s  phi2  100
rphi2b  phi2b_s phi2b 100

vreset  reset_s 0 pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
vchop   chop_s  0 pwl(0 0 {chop_on} 0 {chop_on+0.5n} {vdd})
rreset  reset_s ch_reset 100
rchop   chop_s  chop     100
vpower  power_down 0 0

* ----------------------------------------------------------------------------
* Device under test and its neighbours
* ----------------------------------------------------------------------------
xdut  sump sumn outp outn ch_reset chop power_down ibias vcm vdd_int vss integrator
xref  refp refn sump sumn phi1 phi1b phi2 phi2b vdd vss sc_reference

* master outputs: currents, the 50 MOhm legs stand in for its CMFB
imastp sump 0 {i_master}
imastn 0 sumn {i_master}
rmastp vcm_s sump 50meg
rmastn vcm_s sumn 50meg
cmastp sump 0 200f
cmastn sumn 0 200f

* comparator inputs. A master that is too strong drives outp above outn.
ccmpp  outp 0 20f
ccmpn  outn 0 20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The offset runs use a copy of this run's cells with 5 mV in series with the
* gate of M1, behind the input chopper. Any change to the XCHI line of the
* integrator leaves the copy without the source and stops the run.
.control
if $?offset_pass
  echo offset copy loaded
else
set offset_pass
set num_threads=1
option numdgt=7
save v(outp) v(outn) v(sump) v(sumn) v(refp) v(refn) v(xref.topp) v(xref.topn) i(vintsup)

* ---- balanced master, product netlist ----
alterparam gm_error = 0
reset
tran 0.2n $&stop 0 0.5n
let out_diff = v(outp) - v(outn)
let sum_diff = v(sump) - v(sumn)
let top_diff = v(xref.topp) - v(xref.topn)
let ref_diff = v(refp) - v(refn)
meas tran dout_zero  find out_diff at=$&strobe
meas tran sum_dumped find sum_diff at=$&dumped
meas tran top_sampled find top_diff at=$&sampled
meas tran top_dumped  find top_diff at=$&dumped
meas tran ref_sampled find ref_diff at=$&sampled
meas tran idd_avg avg i(vintsup) from=$&release to=$&strobe
meas tran outp_max max v(outp) from=$&release to=$&strobe
meas tran outp_min min v(outp) from=$&release to=$&strobe
let dout_zero_mv = 1e3*dout_zero
set balanced_plot = $curplot
let packet_error_pct = 100*((top_sampled - top_dumped)/ref_sampled - 1)
let sum_dumped_mv = 1e3*sum_dumped
let idd_ua = -1e6*idd_avg

* ---- master 0.8 % strong and weak ----
alterparam gm_error = 0.008
reset
tran 0.2n $&stop 0 0.5n
let out_diff = v(outp) - v(outn)
meas tran dout_pos find out_diff at=$&strobe
set plot_positive = $curplot
alterparam gm_error = -0.008
reset
tran 0.2n $&stop 0 0.5n
let out_diff = v(outp) - v(outn)
meas tran dout_neg find out_diff at=$&strobe
let dout_zero_mv = {$balanced_plot}.dout_zero_mv
let packet_error_pct = {$balanced_plot}.packet_error_pct
let sum_dumped_mv = {$balanced_plot}.sum_dumped_mv
let idd_ua = {$balanced_plot}.idd_ua
let dout_pos = {$plot_positive}.dout_pos
let dout_pos_mv = 1e3*dout_pos
let dout_neg_mv = 1e3*dout_neg
let threshold_pct = -0.8*(dout_pos + dout_neg)/(dout_pos - dout_neg)
print dout_pos_mv dout_zero_mv dout_neg_mv threshold_pct
print packet_error_pct sum_dumped_mv idd_ua
set nominal_plot = $curplot

* ---- 5 mV planted OTA offset ----
echo s/^XCHI *inp *inn *gn *gp /XCHI inp inn gn gpx / > offset.sed
echo /^XCHI /a VOS gp gpx dc 5m >> offset.sed
echo s/^.include cells.spice/.include offset_cells.spice/ >> offset.sed
shell cp cells.spice offset_cells.spice
shell cp run.sp offset_run.sp
shell sed -i -f offset.sed offset_cells.spice offset_run.sp
source offset_run.sp
print @v.xdut.vos[dc]
save v(outp) v(outn)
alterparam gm_error = 0.008
reset
tran 0.2n $&stop 0 0.5n
let out_diff = v(outp) - v(outn)
meas tran offset_pos find out_diff at=$&strobe
set offset_positive = $curplot
alterparam gm_error = -0.008
reset
tran 0.2n $&stop 0 0.5n
let out_diff = v(outp) - v(outn)
meas tran offset_neg find out_diff at=$&strobe
let offset_pos = {$offset_positive}.offset_pos
let offset_threshold = -0.8*(offset_pos + offset_neg)/(offset_pos - offset_neg)
let offset_shift_pct = offset_threshold - {$nominal_plot}.threshold_pct
print offset_shift_pct
end
.endc
.end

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
.param gap      = 1.5n

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Rising clock edges fall at first + n period. The logic outputs and phi1
* follow an edge by 1 ns. Reset is held for lead cycles before the bit starts.
.param release  = {first + (lead+3)*period + 1n}
.param chop_on  = {first + (lead+7)*period + 1n}
.param strobe   = {first + (lead+11)*period + 1n}
.param cycle    = {first + (lead+10)*period}
.param sampled  = {cycle + period/2 + 1n - gap/2}
.param dumped   = {cycle + period + 1n - gap/2}
.param stop     = {strobe + 10n}
.csparam release = {release}
.csparam strobe  = {strobe}
.csparam cycle   = {cycle}
.csparam sampled = {sampled}
.csparam dumped  = {dumped}
.csparam stop    = {stop}

* ----------------------------------------------------------------------------
* Master stand-in
* ----------------------------------------------------------------------------
* The master takes the pins, so it sees their average while Cs samples them.
* Its Gm is fclk Cs (1 + gm_error), with Cs from the PDK's own MIM values.
* The legs give it the output conductance of a unit cell, 1.6% of Gm (the
* worst corner of the gm_cell bench).
* Cs is 21 MIM units and a MOS share of about 1.03 pF. Each run measures the
* MOS share at its last point, so the packet is judged against the Cs built.
.param cs_mim      = {21*sw_cap_mim_ca*(13.99 + sw_cap_mim_dw*1e6)**2}
.param cs_side     = {cs_mim + 1.03p}
.param g_master    = {cs_side/period/2*(1 + gm_error)}
.param i_master    = {g_master*vref}
.param master_loss = 0.016
.param r_master    = {period/(master_loss*cs_side)}
.csparam cs_side  = {cs_side}
.csparam cs_mim   = {cs_mim}
.csparam i_master = {i_master}
.csparam r_master = {r_master}

* ----------------------------------------------------------------------------
* Supply, bias and references
* ----------------------------------------------------------------------------
* Reference pins at the weak end of their stated source, 1 kOhm per pin
* with 1 nF to vss
.param r_source = 1k
.param c_pin    = 1n

vsupply vdd 0 {vdd}
vground vss 0 0
vintsup vdd_int vdd 0
ibias   vdd_int ibias 5u

vcm_src vcm_s 0 {vcm_ref}
rcm     vcm_s vcm 1k
vrefp_s refp_s 0 {vcm_ref+vref/2}
vrefn_s refn_s 0 {vcm_ref-vref/2}
rrefp   refp_s refp {r_source}
rrefn   refn_s refn {r_source}
crefp   refp 0 {c_pin}
crefn   refn 0 {c_pin}

* ----------------------------------------------------------------------------
* Phases and controls
* ----------------------------------------------------------------------------
* phi1 while the clock is high, phi2 while it is low, with the phase
* generator's gap between them
.param width = {period/2 - gap - 1n}
vphi1   phi1_s  0 pulse(0 {vdd} {first+1n}             0.5n 0.5n {width} {period})
vphi1b  phi1b_s 0 pulse({vdd} 0 {first+1n}             0.5n 0.5n {width} {period})
vphi2   phi2_s  0 pulse(0 {vdd} {first+period/2+1n}    0.5n 0.5n {width} {period})
vphi2b  phi2b_s 0 pulse({vdd} 0 {first+period/2+1n}    0.5n 0.5n {width} {period})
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
xdut  sump sumn outp outn ch_reset chop power_down ibias nbias vcm vdd_int vss integrator
xref  refp refn csp csn phi1 phi1b phi2 phi2b vcm nbias vdd_int vss sc_reference
vcsp  csp sump 0
vcsn  csn sumn 0

* Master outputs and wiring. The master's CMFB holds the summing nodes at
* vcm, here with 20 uS of common-mode conductance.
gmastp sump 0 refp refn {g_master}
gmastn 0 sumn refp refn {g_master}
rmastp vcm_s sump {r_master}
rmastn vcm_s sumn {r_master}
cmastp sump 0 345f
cmastn sumn 0 345f
bcmfbp sump 0 i = 20u*((v(sump) + v(sumn))/2 - v(vcm_s))
bcmfbn sumn 0 i = 20u*((v(sump) + v(sumn))/2 - v(vcm_s))

* comparator inputs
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
save v(outp) v(outn) v(sump) v(sumn) v(xref.botp) v(xref.botn) v(refp) v(refn)
+ v(xref.topp) v(xref.topn) i(vintsup) i(vcsp) i(vcsn)

* ---- balanced master and 0.8 % either way, product netlist ----
* Each run measures one cycle's charge from the SC reference against fclk Cs
* times the pins' average, which is what the master sees. Its shares are the
* Cs path against the sampled pins (the MIM alone in mim_pct), the pins'
* average against their sampled value, and the master's output conductance at
* the summing nodes.
let run = 0
foreach error 0 0.008 -0.008
  alterparam gm_error = $error
  reset
  tran 0.2n $&stop 0 0.5n
  let out_diff = v(outp) - v(outn)
  let top_diff = v(xref.topp) - v(xref.botp) - v(xref.topn) + v(xref.botn)
  let ref_diff = v(refp) - v(refn)
  let master_diff = v(sump) - v(sumn)
  meas tran dout        find out_diff at=$&strobe
  meas tran top_sampled find top_diff at=$&sampled
  meas tran top_dumped  find top_diff at=$&dumped
  meas tran ref_sampled find ref_diff at=$&sampled
  meas tran ref_average avg ref_diff from=$&cycle to=$&dumped
  meas tran master_dev  avg master_diff from=$&cycle to=$&dumped
  meas tran charge_p    integ i(vcsp) from=$&cycle to=$&dumped
  meas tran charge_n    integ i(vcsn) from=$&cycle to=$&dumped
  meas tran idd_avg     avg i(vintsup) from=$&release to=$&strobe
  let mos_p = @m.xref.xmcp1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let mos_n = @m.xref.xmcn1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let cs_built = cs_mim + (mos_p + mos_n)/2
  let cs_charge = (charge_p - charge_n)/cs_built
  let master_rel = master_dev/(2*r_master*i_master*(1 + $error))
  let packet = 100*(cs_charge/(ref_average*(1 + master_rel)) - 1)
  if run eq 0
    set balanced_plot = $curplot
    let mim_pct = 100*((top_sampled - top_dumped)/ref_sampled - 1)
    let cs_pct = 100*(cs_charge/ref_sampled - 1)
    let ref_pct = 100*(ref_sampled/ref_average - 1)
    let master_pct = -100*master_rel
    let idd_ua = -1e6*idd_avg
    let cs_pf = 1e12*cs_built
  end
  set dout_$&run = $&dout
  set packet_$&run = $&packet
  let run = run + 1
end

let dout_zero_mv = 1e3*$dout_0
let dout_pos_mv = 1e3*$dout_1
let dout_neg_mv = 1e3*$dout_2
let threshold_pct = -0.8*(dout_pos_mv + dout_neg_mv)/(dout_pos_mv - dout_neg_mv)
let packet_zero_pct = $packet_0
let packet_pos_pct = $packet_1
let packet_neg_pct = $packet_2
* the row holds the largest of the three in magnitude
let packet_error_pct = packet_zero_pct
if abs(packet_pos_pct) > abs(packet_error_pct)
  let packet_error_pct = packet_pos_pct
end
if abs(packet_neg_pct) > abs(packet_error_pct)
  let packet_error_pct = packet_neg_pct
end
let cs_pct = {$balanced_plot}.cs_pct
let mim_pct = {$balanced_plot}.mim_pct
let ref_pct = {$balanced_plot}.ref_pct
let master_pct = {$balanced_plot}.master_pct
let idd_ua = {$balanced_plot}.idd_ua
let cs_pf = {$balanced_plot}.cs_pf
print dout_pos_mv dout_zero_mv dout_neg_mv threshold_pct
print packet_error_pct packet_zero_pct packet_pos_pct packet_neg_pct
print cs_pct mim_pct ref_pct master_pct idd_ua cs_pf
* the stand-in's Gm is fclk times this Cs, the reference of threshold_pct
let standin_cs_pf = 1e12*$&cs_side
print standin_cs_pf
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

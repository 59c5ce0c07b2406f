integrator differential loop gain with Ch, Cs in phi2 and the comparator load
* ============================================================================
* integrator_loop.sp   integrator loop gain and phase margin
* ============================================================================

.param vcm_ref = 1.3
.param vref    = 0.1
.csparam vdd_level = {vdd}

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
rrefp   refp_s refp 1k
rrefn   refn_s refn 1k
crefp   refp 0 1n
crefn   refn 0 1n

* controls: integrating, straight chopper state, Cs in phi2
vreset  ch_reset   0 0
vchop   chop       0 0
vpower  power_down 0 0
vphi1   phi1  0 0
vphi1b  phi1b 0 {vdd}
vphi2   phi2  0 {vdd}
vphi2b  phi2b 0 0

* ----------------------------------------------------------------------------
* Device under test and its neighbours
* ----------------------------------------------------------------------------
xdut  sump sumn outp outn ch_reset chop power_down ibias nbias vcm vdd_int vss integrator
xref  refp refn sump sumn phi1 phi1b phi2 phi2b vcm nbias vdd_int vss sc_reference

* DC paths only. The 100 MOhm legs stand in for the master's CMFB and hold the
* input common mode at 1.3 V, and the 1 GOhm legs close the differential loop
* at DC. Both act below 1 kHz.
rdcp  outp sump 1g
rdcn  outn sumn 1g
rcmp  vcm_s sump 100meg
rcmn  vcm_s sumn 100meg

* master outputs and wiring, comparator inputs
cmastp sump 0 200f
cmastn sumn 0 200f
ccmpp  outp 0 20f
ccmpn  outn 0 20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The loop is closed inside the integrator, so a probed copy is made from the
* cells of this run: the input chopper feeds the gates through a series
* voltage source and a shunt current source (Tian's double injection), both
* differential. Any change to the XCHI line of the integrator stops the alter
* below with an error.
.control
if $?probe_pass
  echo probed copy loaded
else
set probe_pass
set num_threads=1
option numdgt=7
set wr_singlescale
set wr_vecnames

* ---- operating point of the product netlist ----
op
let idd_ua = -i(vintsup)*1e6
print idd_ua

* ---- probed copy ----
echo s/^XCHI *inp *inn *gn *gp /XCHI inp inn gnx gpx / > probe.sed
echo /^XCHI /a VTP gp gpx dc 0 ac 0 >> probe.sed
echo /^XCHI /a VTN gn gnx dc 0 ac 0 >> probe.sed
echo /^XCHI /a ITP 0 gpx dc 0 ac 0 >> probe.sed
echo /^XCHI /a ITN 0 gnx dc 0 ac 0 >> probe.sed
echo s/^.include cells.spice/.include probe_cells.spice/ >> probe.sed
shell cp cells.spice probe_cells.spice
shell cp run.sp probe_run.sp
shell sed -i -f probe.sed probe_cells.spice probe_run.sp
source probe_run.sp

* phi2 first (the figure pm_deg), then phi1 with Cs off the summing nodes
foreach phase 2 1
  if $phase eq 1
    alter vphi1  dc = $&vdd_level
    alter vphi1b dc = 0
    alter vphi2  dc = 0
    alter vphi2b dc = $&vdd_level
  end

* ---- voltage injection ----
  alter @i.xdut.itp[acmag] = 0
  alter @i.xdut.itn[acmag] = 0
  alter @v.xdut.vtp[acmag] = 0.5
  alter @v.xdut.vtn[acmag] = 0.5
  alter @v.xdut.vtn[acphase] = 180
  ac dec 40 1k 1g
  let tv = -(v(xdut.gpx) - v(xdut.gnx))/(v(xdut.gp) - v(xdut.gn))
  let ota = (v(outp) - v(outn))/(v(xdut.gp) - v(xdut.gn))
  set voltage_run = $curplot

* ---- current injection ----
  alter @v.xdut.vtp[acmag] = 0
  alter @v.xdut.vtn[acmag] = 0
  alter @i.xdut.itp[acmag] = 1
  alter @i.xdut.itn[acmag] = 1
  alter @i.xdut.itn[acphase] = 180
  ac dec 40 1k 1g
  let through = -(i(v.xdut.vtp) - i(v.xdut.vtn))/2
  let ti = (1 - through)/through
  let tv = {$voltage_run}.tv
  let ota = {$voltage_run}.ota

* ---- return ratio and margin ----
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf_hz when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase at=ugf_hz
  if $phase eq 2
    wrdata loop.txt loop
    let pm_deg = 180 + phase_at_ugf
    let ugf_mhz = ugf_hz/1e6
    let ota_gain_db = db(ota[0])
    print pm_deg ugf_mhz ota_gain_db
  else
    let pm_phi1_deg = 180 + phase_at_ugf
    let ugf_phi1_mhz = ugf_hz/1e6
    print pm_phi1_deg ugf_phi1_mhz
  end
end
end
.endc
.end

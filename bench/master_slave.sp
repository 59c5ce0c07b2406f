master_slave testbench: Gm of the calibration master against a filter cell
* ============================================================================
* master_slave.sp   master and slave Gm at one code
* ============================================================================
* The master is built as in the calibration block, on the filter's DAC and
* replica, with its switches on, the half step off and its outputs held at
* vcm through the output chopper.

.param code=32
.param vcm_ref=1.3

* supply, code and control
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vhalf half 0 0
vpd power_down 0 0
vchop chop 0 0

* differential input of both cells
vid id 0 0
bip ip 0 v={vcm_ref}+v(id)/2
bin in 0 v={vcm_ref}-v(id)/2

* reference pins at their stated source, and the common-mode pin
rrefp ip refp 1k
rrefn in refn 1k
vvcm vcms 0 1.3
rvcm vcms vcm 1k
xbias vcm vcasn ib_dac ns ib_g ib_twin ib4 ib5 ib_c ib6
+ ibm_g_on ibm_c_on spare1 spare2 ib12 vdd 0 bias

* ----------------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------------
xswg ibm_g_on   ibm_g   power_down vdd 0 bias_switch
xswc ibm_c_on   ibm_c   power_down vdd 0 bias_switch
xchi refp refn gmip gmin chop vdd 0 chopper
xgm  gmip gmin mop mon pg ns cmcm vcasn ibm_g vdd 0 gm_cell
xcmm mop mon cmcm vcm ibm_c vdd 0 cmfb
xcho mon mop sump sumn chop vdd 0 chopper

* summing nodes held at vcm
esump sump_f 0 vcm 0 1
esumn sumn_f 0 vcm 0 1
vsump sump sump_f 0
vsumn sumn sumn_f 0

* ----------------------------------------------------------------------------
* Free master
* ----------------------------------------------------------------------------
* A second master whose outputs only see the summing-node capacitance, so its
* own CMFB alone sets their common mode, as while the integrator integrates.
xfree ip in freep freen pg ns cmcf vcasn ib5 vdd 0 gm_cell
xcmf freep freen cmcf vcm ib6 vdd 0 cmfb
cfreep freep 0 8p
cfreen freen 0 8p

* ----------------------------------------------------------------------------
* Slave
* ----------------------------------------------------------------------------
xdac c0 c1 c2 c3 c4 c5 half ib_dac ns pg pg vcm vdd 0 trim_dac
rsp ip sinp 1k
rsn in sinn 1k
xslave sinp sinn soutp soutn pg ns cmcs vcasn ib_g vdd 0 gm_cell
xcms soutp soutn cmcs vcm ib_c vdd 0 cmfb
* the CMFB serves two cells in the filter
xtwin vcm vcm toutp toutn pg ns cmcs vcasn ib_twin vdd 0 gm_cell
etwp toutp 0 vcm 0 1
etwn toutn 0 vcm 0 1

* slave outputs held at vcm
esoutp soutp_f 0 vcm 0 1
esoutn soutn_f 0 vcm 0 1
vsoutp soutp soutp_f 0
vsoutn soutn soutn_f 0

.control
option numdgt=7
dc vid -0.02 0.02 0.0025
let imaster = i(vsump) - i(vsumn)
let islave = i(vsoutp) - i(vsoutn)
* against each cell's own input, since the divider on the pins takes 0.5%
let gm_master = deriv(imaster)/deriv(v(gmip) - v(gmin))
let gm_slave = deriv(islave)/deriv(v(sinp) - v(sinn))
let gm_master_us = 1e6*abs(gm_master[8])
let gm_slave_us = 1e6*abs(gm_slave[8])
let gm_ratio_pct = 100*(gm_master_us/gm_slave_us - 1)
let master_cm_v = (v(freep)[8] + v(freen)[8])/2
print gm_master_us gm_slave_us gm_ratio_pct master_cm_v
.endc
.end

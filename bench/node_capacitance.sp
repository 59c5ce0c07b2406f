node_capacitance testbench: capacitance of the filter nodes that is not MIM, and the MOS share of Cs
* ============================================================================
* node_capacitance.sp   non-MIM share of C1 and C2, and Cs's MOS share
* ============================================================================
* The biquad and a bare gm_core share one bias, and each has its n1 pair
* and its n2 pair driven differentially in turn while every other node is
* held. The core's susceptance is the gate, junction and wire capacitance
* of a node, and the biquad's less the core's is the MIM built. The ADC
* input counts into n2 as non-MIM.

.param code=32
.param vcm_node=1.3
.param adc_load=0.5p
.param frequency=100k
.param fclk=4meg
.param cutoff=1meg
.csparam frequency={frequency}
.csparam fclk={fclk}
.csparam cutoff={cutoff}
.csparam adc_load={adc_load}

* supply, code and common mode
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vvcm vcms 0 1.3
rvcm vcms vcm 1k

* bias and DAC
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vcm vdd 0 trim_dac

* filter and a bare core on the same lines
.include $ROOT/circuit/biquad.sp
xbq   inp inn outp outn pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 biquad
xcore inp inn m1p m1n m2p m2n pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 gm_core
cadcp outp 0 {adc_load}
cadcn outn 0 {adc_load}

* held inputs
vinp inp 0 {vcm_node}
vinn inn 0 {vcm_node}

* node drives, set per run
.param a1=0
.param a2=0
vn1p xbq.n1p 0 dc {vcm_node} ac {a1/2}
vn1n xbq.n1n 0 dc {vcm_node} ac {-a1/2}
vn2p outp    0 dc {vcm_node} ac {a2/2}
vn2n outn    0 dc {vcm_node} ac {-a2/2}
vm1p m1p     0 dc {vcm_node} ac {a1/2}
vm1n m1n     0 dc {vcm_node} ac {-a1/2}
vm2p m2p     0 dc {vcm_node} ac {a2/2}
vm2n m2n     0 dc {vcm_node} ac {-a2/2}

.control
set num_threads=1
option numdgt=7

* n1 pair
alterparam a1=1
alterparam a2=0
reset
ac lin 1 $&frequency $&frequency
let omega = 2*pi*frequency
let c1_pf       = 1e12*imag(-i(vn1p)/0.5)/omega
let c1_other_pf = 1e12*imag(-i(vm1p)/0.5)/omega
let n1_total = c1_pf
let n1_other = c1_other_pf

* n2 pair, with the ADC input on the biquad's side only
alterparam a1=0
alterparam a2=1
reset
ac lin 1 $&frequency $&frequency
let omega = 2*pi*frequency
let c2_pf       = 1e12*imag(-i(vn2p)/0.5)/omega
let c2_other_pf = 1e12*imag(-i(vm2p)/0.5)/omega + 1e12*adc_load
let c1_pf       = ac1.n1_total
let c1_other_pf = ac1.n1_other

* MIM built and the non-MIM fractions
let c1_mim_pf = c1_pf - c1_other_pf
let c2_mim_pf = c2_pf - c2_other_pf
let c1_other_pct = 100*c1_other_pf/c1_pf
let c2_other_pct = 100*c2_other_pf/c2_pf
let mos_share_pct = (c1_other_pct + c2_other_pct)/2

* Cs that sets the cutoff at Gm = fclk Cs, with the Q that C1 and C2 give
let q = sqrt(c2_pf/c1_pf)
let x = 1 - 1/(2*q*q)
let shape = sqrt(x + sqrt(x*x + 1))
let cs_pf = 2*pi*cutoff*sqrt(c1_pf*c2_pf)/(fclk*shape)
let cs_mos_pf = cs_pf*mos_share_pct/100
let cs_mim_pf = cs_pf - cs_mos_pf

print c1_pf c1_mim_pf c1_other_pf c1_other_pct
print c2_pf c2_mim_pf c2_other_pf c2_other_pct
print mos_share_pct cs_pf cs_mim_pf cs_mos_pf
.endc
.end

core_gm testbench: Gm curve of each transconductor in the drawn core
* ============================================================================
* core_gm.sp   core transconductor DC sweeps at three trim codes
* ============================================================================
* Each cell is swept on its own input with its output node held at the
* common mode, and every other node held too. G3a and G3b share n2, so one
* sweep of n2 gives G3a at n1 and G3b at n2. G3b loads n2 with its own
* output, so its curve also carries the output conductance of G2 and G3b.

.param code=33
.param vcm_in=1.3

* supply, code and common mode
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vvcm vcms 0 1.3
rvcm vcms vcm 1k

* bias and DAC
.include $ROOT/circuit/bias.sp
.include $ROOT/circuit/trim_dac.sp
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pg pg vcm vdd 0 trim_dac

* drawn core
xcore inp inn n1p n1n outp outn pg ns vcasn vcm ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 gm_core

* filter input through the source resistance
vdin din 0 0
bip ip 0 v={vcm_in}+v(din)/2
bin in 0 v={vcm_in}-v(din)/2
rip ip inp 1k
rin in inn 1k

* n1 and n2 held through 0 V sources, swept in turn
vdn1 dn1 0 0
b1p h1p 0 v={vcm_in}+v(dn1)/2
b1n h1n 0 v={vcm_in}-v(dn1)/2
vn1p n1p h1p 0
vn1n n1n h1n 0

vdn2 dn2 0 0
b2p h2p 0 v={vcm_in}+v(dn2)/2
b2n h2n 0 v={vcm_in}-v(dn2)/2
vn2p outp h2p 0
vn2n outn h2n 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The search selected 24 at ff_hot, 33 at tt and 44 at ss_cold (trimmed
* bench on the extracted core, after the DAC gained its own bias core), and
* the sweep spans that range.
foreach trim 24 33 44
  alterparam code=$trim
  reset

  dc vdin -0.2 0.2 0.0025
  let iout = i(vn1p) - i(vn1n)
  wrdata gm_g1_c$trim iout

  dc vdn1 -0.2 0.2 0.0025
  let iout = i(vn2p) - i(vn2n)
  wrdata gm_g2_c$trim iout

  dc vdn2 -0.2 0.2 0.0025
  let iout = i(vn1p) - i(vn1n)
  wrdata gm_g3a_c$trim iout
  let iout = i(vn2p) - i(vn2n)
  wrdata gm_g3b_c$trim iout
end
.endc
.end

shifter_loop testbench: replica loop gain of the slave trim DAC
* ============================================================================
* shifter_loop.sp   replica loop gain by double injection at pg
* ============================================================================
* The master hangs on pg and the four filter cells on pgf behind the hold
* switch, as in the top level. Inputs sit at the common mode and outputs are
* held, so the loop sees its real load. A retune opens the hold and walks the
* code, so the loop is taken at both ends of the code range and at its middle,
* with the hold closed and open.

.param code=32
.param hold_open=0

* supply, code, common mode, bias
vsup vdd 0 {vdd}
.include $ROOT/bench/code_bits.sp
vvcm vcms 0 1.3
rvcm vcms vcm 1k
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 0 ib0 ns pgo pg vcm vdd 0 trim_dac

* master on pg
vin in 0 1.3
vout out 0 1.3
xgm  in in out out pg ns cmc vcasn ib8 vdd 0 gm_cell

* hold and the four cells of the biquad on pgf
vhold hold 0 {hold_open*vdd}
xhold pg pgf hold vdd 0 pg_hold
xg1  in in out out pgf ns cmc vcasn ib2 vdd 0 gm_cell
xg2  in in out out pgf ns cmc vcasn ib3 vdd 0 gm_cell
xg3a in in out out pgf ns cmc vcasn ib4 vdd 0 gm_cell
xg3b in in out out pgf ns cmc vcasn ib5 vdd 0 gm_cell
xcm  out out cmc vcm ib6 vdd 0 cmfb

* estimated wire loads of the top level
cwpg pg 0 30f
cwpf pgf 0 30f
cwns ns 0 50f

* injection between the amplifier output and the shifter gates
vz pg pgo dc 0 ac 0
iz 0 pg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach open 0 1
  set state = closed
  if $open > 0
    set state = open
  end
  alterparam hold_open = $open
  foreach trim 0 32 63
    alterparam code = $trim
    reset

    * operating point of the case
    op
    echo hold $state, code $trim
    print v(pg) v(pgf) v(xdac.rep) v(xdac.vbn) v(xdac.vbp)

    * voltage then current injection
    alter vz acmag=1
    alter iz acmag=0
    ac dec 20 1k 1g
    let tv = -v(pgo)/v(pg)
    set voltage_plot = $curplot
    alter vz acmag=0
    alter iz acmag=1
    ac dec 20 1k 1g
    let ti = i(vz)/(1 - i(vz))
    let tvv = {$voltage_plot}.tv
    let loopgain = (tvv*ti - 1)/(tvv + ti + 2)
    wrdata loop_{$state}_{$trim}.txt loopgain
  end
end
.endc
.end

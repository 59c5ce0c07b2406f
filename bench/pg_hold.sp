pg_hold testbench: opening step and droop of the held filter shifter gate
* ============================================================================
* pg_hold.sp   hold of the filter's shifter gate over the search's codes
* ============================================================================

.param code=32
.param far=32
.param topen=2u
.param tmove=3u
.param tsupply=20u
.param supply_step=0

* The simulator's gmin of 1 pS across every junction carries more than the
* junctions' own leakage at every corner, so it is lowered for the droop.
* The opening step is a charge of about 0.1 fC, which the default reltol
* resolves only to some 20 uV.
.option gmin=1e-15 reltol=1e-5

* bit n of code c, as a logic level
.func bit(c, n) {vdd*(floor(c/pow(2, n)) - 2*floor(c/pow(2, n+1)))}

* supply and common mode
vsup vdd 0 pwl(0 {vdd} {tsupply} {vdd} {tsupply+100n} {vdd+supply_step})
vvcm vcms 0 1.3
rvcm vcms vcm 1k

* Code bits and half keep the code until tmove, then go to a far end with
* half = 1, as a retune's search does after the switch opens.
vc0 c0 0 pwl(0 {bit(code, 0)} {tmove} {bit(code, 0)} {tmove+10n} {bit(far, 0)})
vc1 c1 0 pwl(0 {bit(code, 1)} {tmove} {bit(code, 1)} {tmove+10n} {bit(far, 1)})
vc2 c2 0 pwl(0 {bit(code, 2)} {tmove} {bit(code, 2)} {tmove+10n} {bit(far, 2)})
vc3 c3 0 pwl(0 {bit(code, 3)} {tmove} {bit(code, 3)} {tmove+10n} {bit(far, 3)})
vc4 c4 0 pwl(0 {bit(code, 4)} {tmove} {bit(code, 4)} {tmove+10n} {bit(far, 4)})
vc5 c5 0 pwl(0 {bit(code, 5)} {tmove} {bit(code, 5)} {tmove+10n} {bit(far, 5)})
vhalf half 0 pwl(0 0 {tmove} 0 {tmove+10n} {vdd})

* hold request through the kit's buffer
vhold holdin 0 pwl(0 0 {topen} 0 {topen+100p} {vdd})
xbuf holdin 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* bias and DAC, loop closed at pg as in the top level
xbias vcm vcasn ib0 ns ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 half ib0 ns pg pg vcm vdd 0 trim_dac

* master's shifters on pg
vin in 0 1.3
xmsp in mshiftp pg ns vdd 0 level_shifter
xmsn in mshiftn pg ns vdd 0 level_shifter

* hold and the filter's eight shifters on pgf
xhold pg pgf hold vdd 0 pg_hold
xfs1 in fshift1 pgf ns vdd 0 level_shifter
xfs2 in fshift2 pgf ns vdd 0 level_shifter
xfs3 in fshift3 pgf ns vdd 0 level_shifter
xfs4 in fshift4 pgf ns vdd 0 level_shifter
xfs5 in fshift5 pgf ns vdd 0 level_shifter
xfs6 in fshift6 pgf ns vdd 0 level_shifter
xfs7 in fshift7 pgf ns vdd 0 level_shifter
xfs8 in fshift8 pgf ns vdd 0 level_shifter

* estimated wire loads of the top level
cwpg pg 0 30f
cwpf pgf 0 30f
cwns ns 0 50f

.control
option numdgt=7

* The worst figures start negative, so a run that measures nothing fails.
set worst_step = -1
set worst_droop = -1

foreach k 8 24 40 56

  * one DAC step in pg, the mean of both sides
  let up = $k + 1
  let down = $k - 1
  alterparam code = $&up
  reset
  op
  let pg_up = v(pg)
  set pg_up = "$&pg_up"
  alterparam code = $&down
  reset
  op
  let pg_down = v(pg)
  set pg_down = "$&pg_down"

  * opening step at a fixed code, fine time step around the edge
  alterparam code = $k
  alterparam far = $k
  reset
  tran 10p 2.5u 0 2n
  meas tran before find v(pgf) at=1.9u
  meas tran after find v(pgf) at=2.5u
  let pg_step = ($pg_up - $pg_down)/2
  set pg_step = "$&pg_step"
  let pg_step_mv = 1000*pg_step
  let open_step_mv = 1000*(after - before)
  let step_steps = abs((after - before)/pg_step)
  echo code $k
  print pg_step_mv open_step_mv step_steps
  if step_steps > $worst_step
    set worst_step = "$&step_steps"
  end

  * droop over 1 ms with the code at either far end
  foreach end 0 63
    alterparam far = $end
    reset
    tran 10p 1.003m 0 1u
    meas tran settled find v(pgf) at=2.5u
    meas tran held find v(pgf) at=1.0025m
    let droop_mv = 1000*(held - settled)
    let droop_steps = abs((held - settled)/$pg_step)
    echo code $k held while the DAC sits at $end
    print droop_mv droop_steps
    if droop_steps > $worst_droop
      set worst_droop = "$&droop_steps"
    end
  end
end

* share of a 10 mV supply step that reaches the held gate-source voltage
alterparam code = 8
alterparam far = 8
alterparam supply_step = 0.01
reset
tran 1n 40u 0 50n
let held_vsg = v(vdd) - v(pgf)
meas tran vsg_before find held_vsg at=19u
meas tran vsg_after find held_vsg at=39u
let supply_share_pct = 100*(vsg_after - vsg_before)/0.01
print supply_share_pct

let hold_step_steps = $worst_step
let hold_droop_steps = $worst_droop
print hold_step_steps hold_droop_steps
.endc
.end

* ============================================================================
* chopper.sp   four-switch differential chopper with its own inverter
* ============================================================================

.subckt chopper a b x y chop vdd vss

* ----------------------------------------------------------------------------
* Control complement
* ----------------------------------------------------------------------------
* drives four switch gates only, so minimum length and 2:1 for equal edges
XMIP chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN chopb chop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Straight paths, chop = 0
* ----------------------------------------------------------------------------
* PMOS carries the 1.0 to 1.6 V signals (about 1.5 kOhm at 1.3 V), NMOS only
* balances the injection and conducts near vss during power-down
XPAX a chop  x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNAX a chopb x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBY b chop  y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNBY b chopb y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Crossed paths, chop = 1
* ----------------------------------------------------------------------------
* same sizes as the straight paths, so the injection cancels at each toggle
XPAY a chopb y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNAY a chop  y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBX b chopb x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNBX b chop  x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends chopper

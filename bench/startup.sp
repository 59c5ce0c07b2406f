startup testbench: bias start-up on a slow and a fast supply ramp
* ============================================================================
* startup.sp   constant-gm bias start-up from both supply ramps
* ============================================================================
* Each bias output feeds a block-like NMOS diode. The figure is the time
* from the end of the ramp until the core current, read across the bias
* resistor, stays within 2%. A branch current read through a 0 V source
* drifts with the solver's step at -40 C while every node voltage holds.

.param tslow=10u
.param tfast=0.1u

* ramps through the supply's own resistance
vslow sslow 0 pwl(0 0 {tslow} {vdd})
vfast sfast 0 pwl(0 0 {tfast} {vdd})
rslow sslow vdds 2
rfast sfast vddf 2
cslow vdds 0 100p
cfast vddf 0 100p

* common-mode pins, held while the supply ramps
vvcm vcmsrc 0 1.3
rvcms vcmsrc vcms 1k
rvcmf vcmsrc vcmf 1k

xbs vcms vcasns s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 vdds 0 bias
xbf vcmf vcasnf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 vddf 0 bias

* block-like loads
xls0 s0 s0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf0 f0 f0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls1 s1 s1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf1 f1 f1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls2 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf2 f2 f2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls3 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf3 f3 f3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls4 s4 s4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf4 f4 f4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls5 s5 s5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf5 f5 f5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls6 s6 s6 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf6 f6 f6 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls7 s7 s7 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf7 f7 f7 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls8 s8 s8 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf8 f8 f8 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls9 s9 s9 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf9 f9 f9 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls10 s10 s10 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf10 f10 f10 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls11 s11 s11 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf11 f11 f11 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls12 s12 s12 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf12 f12 f12 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5n 20u uic
let islow = v(xbs.rs)
let ifast = v(xbf.rs)
wrdata startup.txt islow ifast
.endc
.end

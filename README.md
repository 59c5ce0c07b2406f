# Claritytune

Claritytune is a 1 MHz second-order gm-C low-pass filter IP on SKY130 for the
inductor-current telemetry channel of a power-management chip. It sits in
front of the chip's ADC, runs from 1.7 to 1.9 V over -40 to 85 C, and tunes
its own cutoff at power-up. Its transconductors are linearized bias-offset
cells: two triode MOS resistors in the sources of the offset pair, driven by
a source follower at a fraction beta of the tail current, keep Gm flat over
the input range ("A Method to Improve Linearity of a Variable Operating Range
Transconductor", sections 2 and 3).

At power-up a master transconductor is weighed against a switched-capacitor
resistor clocked at 4 MHz. A chopped integrator takes their difference, a
StrongARM comparator takes its sign, and a successive-approximation search in
SystemVerilog sets the 6-bit trim code of the offset voltage V_B of every
transconductor. The search finishes 22 us after reset, then powers the
calibration blocks down, and the filter runs unclocked.

```
             +------+  n1   +------+  n2
 inp/inn ----| G1   |---+---| G2   |---+------------------- outp/outn (ADC)
             +------+   |   +------+   |
                       [C1] +------+  [C2]
                CMFB1 --+---| G3a  |---+   G3a and G3b share the input n2
                        |   +------+   |
                        |   +------+   |
                        +---| G3b  |<--+-- CMFB2
                            +------+
             +-------+  +------+  +-------+  +------------+  +-----------+
 refp/refn --| chop  |--| Gm   |--| chop  |--| integrator |--| StrongARM |-- cmp
             +-------+  +------+  +-------+  | Ch, chopped|  +-----------+
                 Cs switched at 4 MHz ------>| OTA        |
                                             +------------+
 clk, rst_n ------------> [ cal_search ] --> code[5:0], done
 code[5:0] --> [ trim DAC and shifter replica ] --> V_B of G1, G2, G3a, G3b
 code[5:0], half --> [ master trim DAC ] --> V_B of Gm, half a unit low
```

## 1. Results

The rows of the specification, with the figure of the run that made each, are
listed in the following table. Every figure is from schematic netlists with
junction areas and estimated wire loads, at tt (1.8 V, 27 C) unless it says
otherwise. None is from an extracted layout or the model yet, because neither
exists. The whole table comes from one `signoff run signoff/claritytune.toml`
(section 3); a row marked pending is listed in `signoff/pending` with its
reason.

RESULTS_TABLE

## 2. Using the IP

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog,
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, and
Python 3.11 with numpy, scipy, matplotlib and pytest. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, so this first cut is not signed off.

The two commands below do all the work on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | builds the search's co-simulation model, runs the whole circuit at tt from the supply ramp to a 100 kHz tone, then the trimmed filter at tt, and prints their figures |
| `make check` | builds everything from source, runs the unit tests, then `signoff run signoff/claritytune.toml` |

Other targets are `make gm-cell` (Gm, its deviation and the node loss of one
cell), `make sizing` (the K_N and theta fit and the R and beta solver),
`make logic-bench`, `make logic-reset`, `make flow` and `make offset-run`
(a trimmed run with a 3-sigma comparator offset planted in a copy).

## 3. Sign-off

`signoff/claritytune.toml` includes the locked limits
(`signoff/claritytune.limits.toml`) and lists the leaf blocks, the benches
and the planted faults. The biquad and the top level are included by the
decks. The benches are listed in the following table.

| Bench | Kind | Figures |
|---|---|---|
| whole | deck: supply ramp, reset at its end, calibration, 100 kHz tone of 200 mVpp | cal_time_us, gain_db, hd3_dbc, idd_ua, code |
| trimmed | command: calibration, then .ac, a cell DC sweep and .noise at the code | code, f3db_mhz, gm_dev_pct, noise_uvrms |
| cmfb_loop, shifter_loop, integrator_loop | deck: loop gain by double injection | pm_deg, ugf_mhz |
| startup | deck: bias on a 10 us and a 0.1 us supply ramp | settle_us |
| gm_cell | deck: one cell at code 32 | gm_us, gm_dev_pct, loss_pct |
| integrator_cal | deck: one bit of the integrator with a 5 mV OTA offset planted in a copy | offset_shift_pct |
| logic | command, no corners: Verilator search bench and Icarus reset test | failures, unknown_outputs |
| flow | command, no corners: OpenROAD on sky130_fd_sc_hd, slow and fast with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations |

The output noise is an estimate from `.noise` on the filter path with the
clock stopped, because ngspice has no periodic noise analysis.

RUN_TIME

## 4. Repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, with the level above (`biquad.sp`) and the top (`claritytune.sp`) |
| `rtl/` | the search (`cal_search.sv`) and its co-simulation wrapper |
| `bench/` | ngspice testbenches, the trimmed command bench and the logic benches |
| `flow/` | OpenROAD-flow-scripts configuration for the search |
| `measure/` | measurements used by the benches (f3dB, HD3, Gm deviation, noise, phase margin, settling) |
| `sizing/` | nfet_01v8 fit and the bias-offset cell solver |
| `tests/` | unit tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review findings and design notes |
| `signoff/` | sign-off configuration, locked limits and the pending list |

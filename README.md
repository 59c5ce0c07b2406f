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

The rows of the specification are listed in the following table. Every
analog figure is from schematic netlists with junction areas and estimated
wire loads. None is from an extracted layout or the model yet, because
neither exists. A row marked pending stands in `signoff/pending` with its
reason.

The figures below come from `make check` on a clean clone at commit 7020b23,
whose `signoff run` ended `SIGNOFF OPEN`. Corner figures are the worst of tt,
ss_cold (ss, 1.7 V, -40 C, high passives) and ff_hot (ff, 1.9 V, 85 C, low
passives).

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| cutoff after trim | 0.95 to 1.05 MHz | 0.993 MHz (code 44) | 0.904 MHz at ff_hot, 0.930 MHz at ss_cold | schematic | pending, met at tt only |
| cutoff after trim, 10 mismatch samples | 0.95 to 1.05 MHz | 0.935 to 1.054 MHz | | schematic | pending, 2 samples outside |
| Gm deviation over +/-150 mV | at most 10% | 1.27% | 8.22% at ss_cold | schematic | met |
| HD3, 100 kHz at 200 mVpp | at most -40 dBc | -72.5 dBc | -60.4 dBc at ss_cold | schematic | met |
| output noise, 1 kHz to 1 MHz | at most 200 uVrms | 190.6 uVrms at 27 C | 180.4 uVrms at 85 C | schematic, .noise estimate | met |
| output noise, stretch | at most 150 uVrms | 190.6 uVrms | | schematic, .noise estimate | missed (stretch) |
| supply current | at most 650 uA | 408.4 uA (calibration window) | | schematic | met |
| calibration time | at most 25 us | 22.0 us | 22.0 us | schematic with the Verilator model | met |
| whole circuit passes the tone (tt) | -1 to 1 dB | -0.19 dB | | schematic with the Verilator model | met |
| whole circuit passes the tone | -1 to 1 dB | -0.19 dB | -0.01 to -0.19 dB | schematic with the Verilator model | met |
| CMFB phase margin | at least 45 deg | 92.8 deg | 92.8 deg | schematic | met |
| shifter replica loop phase margin | at least 45 deg | 80.6 deg | 78.6 deg at ff_hot | schematic | met |
| integrator loop phase margin | at least 45 deg | 92.2 deg | 81.1 deg at ff_hot | schematic | met |
| bias start-up | at most 3 us | 0.90 us | 0.93 us at ss_cold | schematic | met |
| model HD3 against transistors | at most 3 dB | | | model | pending, not built |
| search bench failures | 0 | 0 | | RTL in Verilator | met |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| setup and hold slack, routed search | at least 0 ns | 194.4 ns, 0.208 ns | slow and fast, 5% derate | OpenROAD, sky130_fd_sc_hd | met |
| route and antenna violations | 0 | 0 | | OpenROAD | met |
| threshold shift for a 5 mV OTA offset (project row) | at most 0.5% | 0.33% | | schematic | met |

The selected code was 44 at tt, 31 at ss_cold and 41 at ff_hot, inside the
range of 2 to 61 that the trim must keep.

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

One `signoff sim signoff/claritytune.toml whole --corner tt` took 12 min 36 s
of CPU time on one thread (12 min 40 s of wall time, with three other ngspice
runs on the machine). The whole `signoff run` in `make check` took 31 minutes
on 8 cores (42 minutes in a second clean-clone run), most of it in the 18
calibration transients of `whole` and `trimmed`.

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

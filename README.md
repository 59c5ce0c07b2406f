# Claritytune

Claritytune is a 1 MHz second-order gm-C low-pass filter IP on SKY130 for the
inductor-current telemetry channel of a power-management chip. It sits in
front of the chip's ADC, runs from 1.7 to 1.9 V over -40 to 85 C, and tunes
its own cutoff at power-up and again whenever the system requests a retune.
Its transconductors are linearized bias-offset
cells: two triode MOS resistors in the sources of the offset pair, driven by
a source follower at a fraction beta of the tail current, keep Gm flat over
the input range ("A Method to Improve Linearity of a Variable Operating Range
Transconductor", sections 2 and 3).

At power-up a master transconductor is weighed against a switched-capacitor
resistor clocked at 4 MHz. A chopped integrator takes their difference, a
StrongARM comparator takes its sign, and a successive-approximation search in
SystemVerilog sets the 6-bit trim code of the offset voltage V_B of every
transconductor. The search finishes 22 us after reset, then powers the
calibration blocks down, and the filter runs unclocked. A rising edge on
retune runs the same search in service: the filter's shifter gate is held on
a 2 pF capacitor while the search walks the shared DAC, and it is
reconnected at done, so the filter steps once from the old code to the new.
With the code held, the cutoff drifts with temperature (the Claritytune
Datasheet, section 8), so the system requests a retune after a temperature
change.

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
 clk, rst_n, retune --> [ cal_search ] --> code[5:0], done, hold
 code[5:0], half --> [ trim DAC and shifter replica ] --> pg --> V_B of Gm
                                                          |
                          hold --> [ switch, 2 pF ] ---> pgf --> V_B of G1,
                                                                G2, G3a, G3b
```

## 1. Results

Every row of the specification and of the project is met at the sign-off
corners, at the crossings that have rows and over the mismatch samples,
except the model's HD3 agreement (row model_agreement), which is on the
pending list, so the filter's `signoff run` ends `SIGNOFF OPEN`. The
stretch rows on the held-code drift and on the centred cutoff within 1% are
missed at some corners and gate nothing. The Claritytune Datasheet
(doc/datasheet.md) lists each row with its least, typical and greatest
figure, its source and its run, and the Claritytune Model (doc/model.rst)
compares the model with the transistors. The main figures of the
clean-clone `bash .ci/run` of commit d39fd63 are listed in the following
table. The filter's four transconductors ran from the extracted core and
every other block from its schematic.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cutoff after trim | 0.98 to 1.02 MHz (specification 0.95 to 1.05) | 1.0052 (code 31) | 1.0139 (code 48) | 1.0001 (code 17) |
| cutoff moved by one code | at most 2% | 1.45% | 1.02% | 1.88% |
| cutoff after trim, 10 mismatch samples at tt | 0.95 to 1.05 MHz | 0.9923 to 1.0209 (codes 29 to 34) | | |
| crossings: ss at 85 C, ff at -40 C, tt at 1.7 V and 1.9 V | within 4.5%, code 4 from the ends, step at most 2% | 1.0024 (code 32, 1.41%) at 1.7 V, 1.0159 (code 31, 1.47%) at 1.9 V | 1.0122 at 85 C (code 58, 5 from the top, 0.78%) | 1.0103 at -40 C (code 5, 5 from the bottom, 1.54%) |
| Gm deviation over +/-150 mV, G1 of the extracted core at the selected code | at most 10% | 0.54% | 8.51% | 1.41% |
| HD3, 100 kHz at 200 mVpp, after the retune | at most -40 dBc | -102.9 dBc | -59.3 dBc | -73.9 dBc |
| output noise, 1 kHz to 1 MHz, .noise estimate | at most 200 uVrms, stretch 150 | 142.7 (27 C), 144.2 (85 C) | | |
| supply current | at most 650 uA | 633.1 uA | | |
| calibration time, clock 5% fast | at most 25 us | 21.1 us | 21.1 us | 21.1 us |
| filter's V_B move during a retune | at most 0.1 DAC step | 0.033 | 0.081 | 0.034 |
| code B (clock 5% fast) less code C (retune at 4 MHz) | 1 to 6 codes | 4 | 5 | 2 |
| held-code drift of the cutoff | at most 0.25 %/C | 0.147 | 0.078 | 0.171 |
| model HD3 against transistors | within 3 dB | 13.7 dB (-88.3 against -102.0 dBc), pending | | |

The drawn core passes Magic DRC, KLayout DRC and netgen LVS, and the
planted layout fault is caught by LVS. The crossings of the specification's
ranges are recorded in doc/crossings.rst.

![Drawn gm_core, 719 x 106 um (written by layout/plot_gm_core.py from the GDS that layout/gm_core.py draws)](doc/gm_core_layout.png)

### 1.1 Release runs

In the clean clone of commit c3ea9ac, after its `bash .ci/run`,
`signoff run signoff/claritytune.toml --release` ended

    SIGNOFF PASS claritytune: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

and `signoff run signoff/claritytune_core.toml --release` ended

    SIGNOFF PASS claritytune_core: 5 passed; not applicable: lock, lef, rebuilt, goals

The lock is not applicable there because a clone has no locked limits
beside it. In the project's own checkout the core's release run (working
tree between commits a3ae564 and 1a25a5f) compared the lock and passed it.

## 2. Using the IP

The pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | 200 mVpp differential full scale, common mode 1.2 to 1.4 V |
| outp, outn | output | filtered output into the ADC's buffered input, 0.5 pF per side |
| clk | input | 4 MHz within 0.5% calibration clock; the cutoff follows it one for one |
| rst_n | input | active low, power-up search starts 16 cycles after release |
| retune | input | active high, at least 2 clock periods; a rising edge after done starts a retune |
| refp, refn | input | 100 mV differential around 1.30 V, each from at most 1 kOhm with at least 1 nF to vss, or from at most 30 Ohm with at least 10 pF |
| vcm | input | node common mode, 1.30 V within 20 mV, from at most 1 kOhm |
| done | output | search finished, code held |
| code[5:0] | output | selected trim code |

The power-up order is supply, reference pins and vcm, clock, then the
release of rst_n once the reference pins have settled (the Claritytune
Datasheet, section 6).

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog,
Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`,
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, and
Python 3.11 with numpy, scipy, matplotlib and pytest. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`.

The commands below do the work on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | builds the search's co-simulation model, runs the whole circuit at tt from the supply ramp through a retune with a 100 kHz tone, then the trimmed filter at tt, and prints their figures |
| `make layout` | draws the core with Magic's device generator and `layout/gm_core.py` into `build/layout/gm_core.gds` |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on `signoff/claritytune.toml` and `signoff/claritytune_core.toml` |
| `make crossings` | outside CI, runs the block benches and the trimmed filter at the crossings of `bench/crossings.toml` into `build/crossings/` |
| `make mismatch-records` | outside CI, runs ten fixed-seed mismatch samples of the trimmed filter at ss_cold and ff_hot and writes the Claritytune Mismatch Record (doc/mismatch_record.rst) |
| `make crossings-function` | outside CI, runs the whole circuit at four crossings and writes the Claritytune Function Record (doc/function_record.rst) |

Other targets are `make gm-cell`, `make sizing`, `make logic-bench`,
`make logic-reset`, `make flow`, `make layout-png`, `make offset-run`
(a trimmed run with a 3-sigma comparator offset planted in a copy),
`make model-run` and `make model-records` (the model's long records,
doc/model.rst) and `make datasheet-plots` (the datasheet's figures from the
last `signoff run` of both configurations and the records).

## 3. Sign-off

`signoff/claritytune.toml` (kind models) includes the locked limits of the
filter and lists the leaf blocks, the benches, the project's own rows and
the planted faults. The drawn core `gm_core` is simulated there from its
extracted netlist (capacitance only). `signoff/claritytune_core.toml` (kind
analog) includes the core's locked limits and runs Magic and KLayout DRC,
netgen LVS, extraction and the bench `core_gm`. The benches are listed in
the following table.

| Bench | Kind | Figures |
|---|---|---|
| whole | deck: supply ramp, reference, clock and reset release, calibration on a clock 5% fast (code B), the clock back to 4 MHz and a retune (code C), a 100 kHz tone of 200 mVpp throughout | cal_time_us, code_b, code, code_shift, retune_us, vb_move_steps, gain_db, before_gain_db, hd3_dbc, idd_ua, start_glitch_mv, out_glitch_mv |
| trimmed | command: calibration on the calibration path, then .ac, a DC sweep of G1 of the extracted core and .noise of the filter at the code, and .ac at the held code at the other ends of temperature and supply | code, f3db_mhz, gm_dev_pct, noise_uvrms, held_drift_pct_per_c, held_supply_shift_pct |
| pg_hold | deck: the hold of the filter's shifter gate, opening step and 1 ms droop at codes 8 to 56 | hold_step_steps, hold_droop_steps |
| cmfb_loop, shifter_loop, integrator_loop | deck: loop gain by double injection | pm_deg, ugf_mhz |
| startup | deck: bias on a 10 us and a 0.1 us supply ramp | settle_us |
| gm_cell | deck: one cell at code 32, input common mode 1.2 to 1.4 V | gm_us, gm_dev_pct, loss_pct, sat_margin_mv |
| dac | deck: V_B of the loaded filter DAC at code 32 against its I R, and the peaking of its vcm buffer | vb_error_pct, vcm_v, buffer_peak_db |
| master_slave | deck: master Gm at the reference common mode against a filter cell at vcm, and a master's output common mode under its own CMFB | gm_ratio_pct, master_cm_v |
| integrator_cal | deck: one bit of the integrator, Cs packet and a 5 mV OTA offset planted in a copy | packet_error_pct, offset_shift_pct |
| core_gm | deck, core configuration: every extracted core transconductor at codes 24, 33 and 44 | gm_dev_pct |
| model | command: block testbenches at the corner, the model, and the trimmed filter's HD3 unclocked on transistors at the model's code | hd3_dbc, hd3_error_db, code, f3db_mhz, gm_dev_pct, noise_uvrms, hd3_halving_db |
| logic | command, no corners: Verilator search bench around the model's nominal loop, and Icarus reset test | failures, unknown_outputs |
| flow | command, no corners: OpenROAD on sky130_fd_sc_hd, slow and fast with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations, area_um2, cells |

The project's own rows are vcm_level (1.28 to 1.32 V), quad_saturation_margin
(at least 100 mV), cell_gm_deviation (at most 10%, the unit cell at code 32),
dac_vb_error (within 2%), gm_ratio (within 1%),
master_common_mode (1.2 to 1.4 V),
integrator_packet_error (within 0.5%), integrator_offset_shift (at most
0.5%), hold_step (at most 0.1 DAC step), hold_droop (at most 0.5 DAC step in
1 ms), retune_vb_move (at most 0.1 DAC step), retune_code_shift (1 to 6
codes) and held_drift (at most 0.25 %/C, stretch 0.1 %/C). The planted faults are `search_without_half_step` (logic bench),
`replica_on_supply` (dac_vb_error), `tail_mirrored_one_to_one`
(cell_gm_deviation, and it moves the model's Gm deviation and HD3) and
`core_dummy_gate_floating` (LVS of the core). The output noise is an estimate from `.noise` on the filter path
with the clock stopped, because ngspice has no periodic noise analysis.

The clean-clone `bash .ci/run` of commit c70d655, which runs the two
configurations at once and had the machine to itself, took 46 min 17 s of
wall time and 286 minutes of user CPU time on 8 cores, against 23 min 40 s
and 139 CPU-minutes for commit 0cbd7cf. That misses CI's aim of 30 minutes.
The scale for the noise stretch made every transistor run slower, since
the cells, their shifters and the master carry about 1.5 times the devices:
`whole` took 1964, 1770 and 1908 s of transient analysis at tt, ss_cold and
ff_hot against 876, 943 and 848 s, and it is the last bench to finish. The
four crossings with rows add four runs of `trimmed`. The clean-clone run of
commit d39fd63, which the figures of section 1 come from, shared the
machine with the long records of the Claritytune Function and Mismatch
Records, run at the lowest priority, so its wall time (46 min 11 s, 285 CPU-minutes) is not a
measure of CI alone.

## 4. Repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, with the drawn core (`gm_core.sp`), the level above (`biquad.sp`) and the top (`claritytune.sp`) |
| `layout/` | the core's layout script and its PNG writer |
| `rtl/` | the search (`cal_search.sv`) and its co-simulation wrapper |
| `bench/` | ngspice testbenches, the trimmed command bench, the logic benches and the crossings configuration |
| `flow/` | OpenROAD-flow-scripts configuration for the search |
| `model/` | the filter's model, its block testbenches and its records |
| `measure/` | measurements used by the benches (f3dB, HD3, Gm deviation, noise, phase margin, settling) |
| `sizing/` | nfet_01v8 fit and the bias-offset cell solver |
| `tests/` | unit tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet and its figures with their generator, the model, design review findings, design notes, and the crossings, mismatch, function and yield records with their generator |
| `signoff/` | sign-off configurations, locked limits and the pending list |

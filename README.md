# Pumrix

Pumrix is a three-range floating-point photodetector front end on SKY130 at 1.8 V. It reads one 50 pF photodiode with 4 pC full scale and delivers 40 MS/s to a 12-bit ADC together with a 2-bit range code for gains 1, 3 and 9. Every gain stage closes its loop at the same 15 MHz and drives an identical RC filter, so the three ranges share one pulse shape across corners (bandwidth matching).

```
IN ─┬─ preamp ─PRE─┬─ gain 9 ─A9─ RC ─OUT9─┐
    │              ├─ gain 3 ─A3─ RC ─OUT3─┼─ track_hold ─ out_buffer ─ OUT (2 pF ADC)
    └── servo ◄────┘└ gain 1 ─A1─ RC ─OUT1─┘
                       A9 ─ comparator ─┐
                       A3 ─ comparator ─┴─ range_select ─ RANGE[1:0]
CLK ─ clock_gen ─ phases of track_hold, comparators, range_select      FORCE, FORCE_RANGE[1:0]
bias ─ bias currents, ladder taps V_BL V_X9 V_X3 V_X1 V_TH, VREF
```

The charge of a sample is (pedestal(RANGE) − OUT) × 3^RANGE / (9 × 0.18 V/pC), where each RANGE code has its own pedestal, measured with FORCE set to that code and no charge. The Pumrix architecture describes the blocks, levels, timing and budgets, and the Pumrix datasheet the ports and results; both are in doc/.

## Results

Every figure below is from the sign-off run of the CI script on a clean clone, 2026-12-22, which ran every row at every corner it names: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, 0 C) and ff_cold (1.89 V, 0 C). The Netlist column says what the row's runs simulated: "extracted gain core" is the gain core as drawn and extracted by Magic, with every other block from its schematic, "schematic" is schematics alone and "no analog netlist" is the logic. A row with mismatch shows the worst of its 10 fixed-seed samples. tools/results_table.py writes these tables from the run's spec/values.csv and its run folders. Rows marked missed stand in signoff/pending with their reasons.

| Row | Limit | Unit | Netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| channel_charge | <= 5 | % | extracted gain core | 4.809 |  |  |  |
| channel_ranges | <= 0 | count | extracted gain core | 0 | 0 | 0 | 0 |
| power | <= 30 | mW | extracted gain core | 19.47 |  |  |  |
| enc | <= 4000 | e | extracted gain core | 3625 | 4070 (missed) | 3557 | 3409 |
| enc_stretch (stretch) | <= 3000 | e | extracted gain core | 3625 (missed) | 4070 (missed) | 3557 (missed) | 3409 (missed) |
| inl | <= 0.3 | % | extracted gain core | 0.6823 (missed) | 0.3384 (missed) | 0.2522 | 0.1701 |
| pk_spread | <= 2 | % | extracted gain core | 0.1372 | 0.2206 | 0.4904 | 0.3786 |
| pk_spread_mismatch | <= 2 | % | extracted gain core | 0.9202 worst of 10 | 0.6321 worst of 10 | 0.9385 worst of 10 | 1.061 worst of 10 |
| settling | <= 0.1 | % | schematic | 0.01762 | 0.06315 | 0.08264 | 0.01542 |
| aggressor | <= 3000 | e | extracted gain core | 3638 (missed) | 3759 (missed) | 3470 (missed) | 3636 (missed) |
| baseline | <= 5 | mV | extracted gain core | 0.15 | 0.18 | 0.17 | 0.14 |
| servo_stability | >= 45 | deg | extracted gain core | 77.77 | 77.47 | 77.66 | 78.02 |
| preamp_stability | >= 60 | deg | extracted gain core | 71.26 | 72.54 | 72.43 | 69.34 |
| gain_stability | >= 60 | deg | schematic | 73.22 | 73.56 | 73.3 | 72.89 |
| buffer_stability | >= 60 | deg | schematic | 66.06 | 67.56 | 69.3 | 63.49 |
| bias_startup | <= 5 | us | schematic | 0.2077 | 0.2251 | 0.2159 | 0.192 |
| model_agreement | <= 1 | % | extracted gain core | 0.08988 | 0.1316 | 0.216 | 0.1093 |
| logic_bench | <= 0 | count | no analog netlist | 0 |  |  |  |
| logic_setup | >= 0 | ns | no analog netlist | 0.0019 |  |  |  |
| logic_hold | >= 0 | ns | no analog netlist | 0.1499 |  |  |  |
| logic_route | <= 0 | count | no analog netlist | 0 |  |  |  |
| preamp_linearity | >= -0.9 and <= 0.9 | % | extracted gain core | 0.1931 | 0.1623 | 0.0263 | 0.4822 |
| bank_offset | <= 0.26 | mV | schematic | 0.0207 | 0.01995 | 0.01602 | 0.04871 |
| hold_gain | >= -0.2 and <= 0.2 | % | schematic | -0.07236 | -0.002906 | 0.03446 | -0.1057 |
| conversion_gain | >= -5 and <= 5 | % | extracted gain core | 0.3356 |  |  |  |

The drawn gain core alone (signoff/gain_core.toml, SIGNOFF PASS in the same CI run: DRC 0 errors, LVS match, 186,597 um2):

| Row | Limit | Unit | Netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| core_shape | <= 2 | % | extracted gain core | 0.108 | 0.2544 | 0.6082 | 0.2632 |

## Getting started

Two commands do all the set-up on a fresh machine (a Python virtual environment in build/venv, the netlists and the synthesised logic):

```
make channel      # the whole channel at the typical corner, through signoff
make test         # the project's tests: measurement and model tests (pytest) and the logic benches (Icarus)
```

`make channel CORNER=ss VDD=1.71 T=85` runs the channel at another operating point, `make enc CORNER=ff` gives the ENC estimate at range 9, `make aggressor` the supply-coupled error and `make model Q=0.5p` the model's range, peak sample and error budget for one charge. CORNER is tt, ss or ff (or a sign-off corner name), VDD lies in 1.71 to 1.89 V and T in 0 to 85 C; anything else stops with an error that names what is allowed. `make flow` runs the stock OpenROAD flow on the range logic. `make plots RUN=build/signoff/pumrix/spec` and `make tables RUN=build/signoff/pumrix/spec` rewrite the datasheet's plots and tables from the run folders of a sign-off run, and `make power-split` followed by `make power-table` its power by block.

## Tools

The project needs these tools on the machine, where `.ci/run` checks for them:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/pumrix.toml` runs every bench at every corner and judges each figure against the specification, and `signoff run signoff/gain_core.toml` checks the drawn gain core (DRC, LVS, extraction and its own row). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| xschem | netlists of the leaf cells |
| Magic, Netgen | the gain core layout from layout/gain_core.tcl, its DRC, extraction and LVS (through signoff) |
| KLayout (Python module in $PYTHON_EXE) | the layout plot, and the kit's DRC deck (through signoff) |
| ngspice | every bench |
| Yosys, Icarus Verilog | synthesis and logic benches of range_select |
| OpenROAD flow scripts | place and route of range_select on sky130hd |
| SKY130 PDK (sky130A) in $PDK_ROOT | devices, standard cells, xschem symbols |

Python packages (numpy, pytest, matplotlib) come from PyPI into build/venv.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| layout/ | the Magic Tcl script that draws gain_core, and its plot script |
| spice/ | front end, back end and channel as SPICE subcircuits |
| rtl/ | range_select in SystemVerilog and its synthesis script |
| benches/ | ngspice decks of every bench |
| pumrix/ | the Python model, the measurements that the benches' post scripts make, and the model bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | OpenROAD flow configuration for range_select |
| tests/ | pytest tests, logic benches, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | architecture, datasheet, design review, planted faults, release readiness, design failures (doc/failures) and attempts at missed limits (doc/attempts) |

## CI

`.ci/run` installs what it uses, builds the netlists, the gain core layout and the logic from source, runs `make test`, runs `signoff run` whole on every configuration in signoff/ (signoff/pumrix.toml and signoff/gain_core.toml) and prints signoff/pending.

## Bench run times

Wall-clock seconds of each single-threaded run in the sign-off run of the CI script on a clean clone, 2026-12-22 (8 runs at a time on 8 cores, with nothing else running), written by tools/bench_times.py from the times of the run folders' deck and log. The plan's caps are 6 minutes for channel, inl and aggressor, 1 minute for each pkratio sample and 2 minutes for the others. In this run the channel, inl and aggressor benches exceed theirs (the aggressor bench simulates two channels), and so does the bank bench, which stands in signoff/pending. In the CI run before it, with three runs of the crossing corners beside it for part of the time, the longest pkratio samples (65 s) and the preamp_lin bench (141 s) exceeded theirs too. An earlier CI run on a more loaded machine took up to 1.6 times as long as that one, and every bench's time-out is at least three times its time in that run. The logic, flow and model commands are not timed here; in a run of their own at tt the flow took 95 s, the model 79 s and the logic bench 1 s. The whole CI script took about 30 minutes. The preamp_supply, enc_split and power_split benches carry no row, so the sign-off run does not run them; the supply coupling, ENC shares and power by block in the Preamplifier linearity and ENC documents and the datasheet come from runs of their own, named there.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| aggressor | 605 s | 509 s | 517 s | 611 s |
| bank | 148 s | 120 s | 123 s | 135 s |
| baseline | 8 s | 8 s | 9 s | 9 s |
| buffer_loop | 0 s | 0 s | 0 s | 0 s |
| channel | 485 s | 436 s | 427 s | 511 s |
| enc | 49 s | 56 s | 57 s | 54 s |
| flow |  |  |  |  |
| gain_loop | 9 s | 9 s | 11 s | 9 s |
| inl | 548 s | 439 s | 463 s | 494 s |
| logic |  |  |  |  |
| model |  |  |  |  |
| pkratio | 43 s, samples 28 to 49 s | 29 s, samples 33 to 54 s | 33 s, samples 37 to 44 s | 54 s, samples 27 to 52 s |
| preamp_lin | 71 s | 73 s | 68 s | 64 s |
| preamp_loop | 35 s | 32 s | 39 s | 33 s |
| servo_loop | 8 s | 8 s | 9 s | 8 s |
| settle | 55 s | 64 s | 59 s | 51 s |
| startup | 1 s | 2 s | 1 s | 1 s |
| core_shape | 67 s | 69 s | 66 s | 67 s |
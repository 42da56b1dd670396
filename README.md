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

Every figure below is from the schematic (no layout is drawn yet), from the sign-off run of the CI script on a clean clone, 2026-12-20, which ran every row at every corner it names: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, 0 C) and ff_cold (1.89 V, 0 C). A row with mismatch shows the worst of its 10 fixed-seed samples. tools/results_table.py writes this table from the run's spec/values.csv. Rows marked missed stand in signoff/pending with their reasons.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| channel_charge | <= 5 | % | 4.381 |  |  |  |
| channel_ranges | <= 0 | count | 0 | 0 | 0 | 0 |
| power | <= 30 | mW | 19.61 |  |  |  |
| enc | <= 4000 | e | 3961 | 4517 (missed) | 3864 | 3704 |
| enc_stretch (stretch) | <= 3000 | e | 3961 (missed) | 4517 (missed) | 3864 (missed) | 3704 (missed) |
| inl | <= 0.3 | % | 2.57 (missed) | 18.45 (missed) | 5.577 (missed) | 0.44 (missed) |
| pk_spread | <= 2 | % | 0.6247 | 0.5615 | 1.039 | 0.6879 |
| pk_spread_mismatch | <= 2 | % | 1.399 worst of 10 | 1.163 worst of 10 | 1.737 worst of 10 | 1.758 worst of 10 |
| settling | <= 0.1 | % | 0.02451 | 0.07457 | 0.08239 | 0.01193 |
| aggressor | <= 3000 | e | 8515 (missed) | 7398 (missed) | 6864 (missed) | 8542 (missed) |
| baseline | <= 5 | mV | 0.14 | 0.17 | 0.15 | 0.15 |
| servo_stability | >= 45 | deg | 65.67 | 65.1 | 65.67 | 65.98 |
| preamp_stability | >= 60 | deg | 76.16 | 76.51 | 76.72 | 75.21 |
| gain_stability | >= 60 | deg | 73.14 | 73.47 | 72.4 | 72.97 |
| buffer_stability | >= 60 | deg | 66.36 | 68.36 | 69.91 | 63.52 |
| bias_startup | <= 5 | us | 0.1893 | 0.2021 | 0.1958 | 0.1691 |
| model_agreement | <= 1 | % | 0.2804 | 0.8134 | 0.2695 | 0.6392 |
| logic_bench | <= 0 | count | 0 |  |  |  |
| logic_setup | >= 0 | ns | 0.0019 |  |  |  |
| logic_hold | >= 0 | ns | 0.1499 |  |  |  |
| logic_route | <= 0 | count | 0 |  |  |  |
| hold_gain | >= -0.2 and <= 0.2 | % | -0.1644 | -0.05649 | -0.06045 | -0.1892 |

## Getting started

Two commands do all the set-up on a fresh machine (a Python virtual environment in build/venv, the netlists and the synthesised logic):

```
make channel      # the whole channel at the typical corner, through signoff
make test         # the project's tests: measurement and model tests (pytest) and the logic benches (Icarus)
```

`make channel CORNER=ss VDD=1.71 T=85` runs the channel at another operating point, `make enc CORNER=ff` gives the ENC estimate at range 9, `make aggressor` the supply-coupled error and `make model Q=0.5p` the model's range, peak sample and error budget for one charge. CORNER is tt, ss or ff (or a sign-off corner name), VDD lies in 1.71 to 1.89 V and T in 0 to 85 C; anything else stops with an error that names what is allowed. `make flow` runs the stock OpenROAD flow on the range logic.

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
| doc/ | architecture, datasheet, design review, design failures (doc/failures) and attempts at missed limits (doc/attempts) |

## CI

`.ci/run` installs what it uses, builds the netlists, the gain core layout and the logic from source, runs `make test`, runs `signoff run` whole on every configuration in signoff/ (signoff/pumrix.toml and signoff/gain_core.toml) and prints signoff/pending.

## Bench run times

Wall-clock seconds of each single-threaded run in the sign-off run of the CI script on a clean clone, 2026-12-20 (8 runs at a time on 8 cores, so close to the CPU seconds of each run), written by tools/bench_times.py from the times of the run folders' deck and log. The plan's caps are 6 minutes for channel, inl and aggressor, 1 minute for each pkratio sample and 2 minutes for the others. The channel and inl benches exceed theirs, which stands in signoff/pending. The logic, flow and model commands are not timed here; the flow takes about 1.5 minutes.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| aggressor | 207 s | 192 s | 175 s | 197 s |
| baseline | 2 s | 3 s | 2 s | 2 s |
| buffer_loop | 0 s | 0 s | 1 s | 0 s |
| channel | 632 s | 587 s | 589 s | 641 s |
| enc | 11 s | 10 s | 11 s | 11 s |
| flow |  |  |  |  |
| gain_loop | 11 s | 11 s | 12 s | 11 s |
| inl | 601 s | 551 s | 574 s | 609 s |
| logic |  |  |  |  |
| model |  |  |  |  |
| pkratio | 10 s, samples 6 to 9 s | 9 s, samples 6 to 7 s | 7 s, samples 6 to 7 s | 8 s, samples 6 to 7 s |
| preamp_loop | 5 s | 5 s | 5 s | 5 s |
| servo_loop | 2 s | 2 s | 2 s | 3 s |
| settle | 52 s | 61 s | 59 s | 54 s |
| startup | 1 s | 1 s | 1 s | 1 s |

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

Every figure below is from the schematic (no layout is drawn yet), from the sign-off run of 2026-12-20 (signoff run signoff/pumrix.toml), which ran every row at every corner it names: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, 0 C) and ff_cold (1.89 V, 0 C). A row with mismatch shows the worst of its 10 fixed-seed samples. tools/results_table.py writes this table from the run's spec/values.csv. Rows marked missed stand in signoff/pending with their reasons.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| channel_charge | <= 5 | % | 5.419 (missed) |  |  |  |
| channel_ranges | <= 0 | count | 0 | 0 | 0 | 0 |
| power | <= 30 | mW | 19.61 |  |  |  |
| enc | <= 4000 | e | 3932 | 4483 (missed) | 3835 | 3679 |
| enc_stretch (stretch) | <= 3000 | e | 3932 (missed) | 4483 (missed) | 3835 (missed) | 3679 (missed) |
| inl | <= 0.3 | % | 2.634 (missed) | 18.81 (missed) | 5.795 (missed) | 0.3658 (missed) |
| pk_spread | <= 2 | % | 0.6183 | 0.5584 | 1.033 | 0.6849 |
| pk_spread_mismatch | <= 2 | % | 1.392 worst of 10 | 1.157 worst of 10 | 1.729 worst of 10 | 1.753 worst of 10 |
| settling | <= 0.1 | % | 0.02451 | 0.07457 | 0.08239 | 0.01193 |
| aggressor | <= 3000 | e | 8509 (missed) | 7405 (missed) | 6868 (missed) | 1.049e+04 (missed) |
| baseline | <= 5 | mV | 0.14 | 0.17 | 0.15 | 0.15 |
| servo_stability | >= 45 | deg | 65.68 | 65.11 | 65.68 | 65.99 |
| preamp_stability | >= 60 | deg | 76 | 76.36 | 76.61 | 75 |
| gain_stability | >= 60 | deg | 73.13 | 73.46 | 72.39 | 72.97 |
| buffer_stability | >= 60 | deg | 66.36 | 68.36 | 69.91 | 63.52 |
| bias_startup | <= 5 | us | 0.1893 | 0.2021 | 0.1958 | 0.1691 |
| model_agreement | <= 1 | % | 0.2776 | 0.8267 | 0.2658 | 0.6553 |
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
| `signoff` | the project's sign-off: `signoff run signoff/pumrix.toml` runs every bench at every corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| xschem | netlists of the leaf cells |
| ngspice | every bench |
| Yosys, Icarus Verilog | synthesis and logic benches of range_select |
| OpenROAD flow scripts | place and route of range_select on sky130hd |
| SKY130 PDK (sky130A) in $PDK_ROOT | devices, standard cells, xschem symbols |

Python packages (numpy, pytest, matplotlib) come from PyPI into build/venv.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | front end, back end and channel as SPICE subcircuits |
| rtl/ | range_select in SystemVerilog and its synthesis script |
| benches/ | ngspice decks of every bench |
| pumrix/ | the Python model, the measurements that the benches' post scripts make, and the model bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | OpenROAD flow configuration for range_select |
| tests/ | pytest tests, logic benches, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | architecture, datasheet, design review, design failures (doc/failures) and attempts at missed limits (doc/attempts) |

## CI

`.ci/run` installs what it uses, builds the netlists and the logic from source, runs `make test`, runs `signoff run signoff/pumrix.toml` whole and prints signoff/pending.

## Bench run times

Seconds of one CPU for each run in the sign-off run of 2026-12-20 (signoff run signoff/pumrix.toml) (8 runs at a time on 8 cores), written by tools/bench_times.py from the run folders. The plan's caps are 6 minutes for channel, inl and aggressor, 1 minute for each pkratio sample and 2 minutes for the others. The channel and inl benches exceed theirs, which stands in signoff/pending. The logic, flow and model commands are not timed here; the flow takes about 1.5 minutes.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| aggressor | 178 s | 163 s | 178 s | 193 s |
| baseline | 2 s | 2 s | 3 s | 3 s |
| buffer_loop | 1 s | 1 s | 1 s | 1 s |
| channel | 583 s | 519 s | 517 s | 588 s |
| enc | 13 s | 12 s | 12 s | 12 s |
| flow |  |  |  |  |
| gain_loop | 12 s | 13 s | 14 s | 11 s |
| inl | 570 s | 473 s | 508 s | 567 s |
| logic |  |  |  |  |
| model |  |  |  |  |
| pkratio | 9 s, samples 8 to 10 s | 9 s, samples 7 to 11 s | 8 s, samples 7 to 10 s | 10 s, samples 7 to 8 s |
| preamp_loop | 6 s | 5 s | 5 s | 6 s |
| servo_loop | 2 s | 2 s | 3 s | 2 s |
| settle | 64 s | 51 s | 60 s | 70 s |
| startup | 1 s | 1 s | 1 s | 1 s |

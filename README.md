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

The charge of a sample is (pedestal(RANGE) − OUT) × 3^RANGE / (9 × 0.18 V/pC), where each RANGE code has its own pedestal, measured with FORCE set to that code and no charge. doc/architecture.rst describes the blocks, levels, timing and budgets, and doc/datasheet.rst the ports and results.

## Results

RESULTS_TABLE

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

BENCH_TIMES

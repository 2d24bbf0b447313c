# lunwl_selftrim

lunwl_selftrim is a 256-bit SRAM line buffer (16 words of 16 bits) for an
image-sensor readout chip on IHP SG13G2. It runs on sg13_lv devices at 1.2 V
with 100 MHz access. Its word lines are driven from a regulated level below the
supply (word-line underdrive), which the IP trims itself after reset with a
maximum word-line voltage margin search, as proposed in *6T CMOS SRAM
Stability in Nanoelectronic Era: From Metrics to Built-in Monitoring*
(B. Alorda, G. Torrens, S. Bota), sections 3.2.2.1 and 4.2. The clock and the
1.000 V reference come from outside the IP.

```
 vref --> wl_dac --vdac--> wl_regulator --vwl--+             clk --+
            ^  code[3:0]                       v                   v
            |                   +----------------------------------------+
 rst_n -> lunwl_ctrl (SV) ----->| input latches -> timing (pch_b, wl_en,  |
 user ->  search, row counter,  |   addr, din,       sae, replica column) |
 port     access counter,       |   we, en        predecoders, 16 row     |
          saved-data register   |                 drivers on vwl          |
            ^                   |       16 x 16 bit cells, replica column |
            +---- dout[15:0] <--| 16 x (precharge, write driver, sense    |
                                |       amplifier with output latch)      |
                                +----------------------------------------+
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` (which runs
`make check`) on commit c387910, started 2026-12-24 11:01 UTC with the locked
limits beside it. wl_regulator, wl_dac and row_driver ran on their extracted
layouts (capacitance only), every other cell on its schematic with the wire
loads of `spice/array.spice` and `spice/macro.spice`. The benches that run
the search co-simulate lunwl_ctrl. The model row comes from the timed
real-number model (model/lunwl_macro.sv) against a transistor read, the logic
rows from lunwl_ctrl around that model in Icarus, and the flow rows from
lunwl_ctrl routed by the kit's OpenROAD flow.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_tt, pattern | 512 bits | 512 bits at every corner | all | transistors |
| access | at most 4.0 ns | 2.30 ns | ss_cold | transistors |
| search | at most 64 cycles | 51 cycles | sf_cold | transistors |
| supply_current | at most 500 uA | missed: 427.7 uA for the macro alone, about 2.6 mA more for lunwl_ctrl (a) | tt | transistors |
| level_margin | 40 to 120 mV | 56.2 mV (greatest 66.4) | ss_cold | transistors |
| step_size | at most 25 mV | 24.37 mV | fs_hot | transistors |
| span_low | at least 0 mV | 29.6 mV | fs_hot | transistors |
| span_high | at least 0 mV | 131.3 mV | sf_cold | transistors |
| headroom | at least 50 mV | 68.0 mV | fs_hot | transistors |
| rsnm | at least 90 mV, mean less 3 sigma | 200.3 mV over 16 samples | fs_hot | transistors |
| loop_pm | at least 55 degrees | 59.2 degrees | ff_hot | transistors |
| step_settle | at most 20 ns | 9.46 ns | fs_hot | transistors |
| startup | at most 500 ns | 274.7 ns | fs_hot | transistors |
| upward_settle (own row) | at most 70 ns | 40.8 ns | ss_cold | transistors |
| pm_margin (own row) | at least 60 degrees | 59.2 degrees (missed, pending) | ff_hot | transistors |
| settle_margin (own row) | at most 10 ns | 9.46 ns | fs_hot | transistors |
| startup_margin (own row) | at most 400 ns | 274.7 ns | fs_hot | transistors |
| rows_tt (own row) | 256 bits | 256 bits | tt | transistors |
| model_access | at most 10 % | 0.95 % | ss_cold | model against transistors |
| model_access_tt (own row) | at most 10 % | 0.452 % | tt | model against transistors |
| flow_violations | 0 | 0 (b) | | flow |
| flow_slack_slow | at least 0 ns | 0.371 ns | slow Liberty, 5 % derate | flow |
| flow_slack_fast | at least 0 ns | 0.125 ns | fast Liberty, 5 % derate | flow |
| logic_bench | 0 failures | 0 (d) | tt parameters | logic around the model |
| logic_reset | 0 unknown outputs | 0 | tt parameters | logic around the model |
| leakage (stretch) | at most 200 pA | 6087 pA (missed) | ff_hot | transistors |
| levels_offset (own row) | at most 5 mV, one sigma of 16 samples | 4.43 mV (c) | ss_cold | transistors |
| levels_headroom (own row) | at least 50 mV, every sample | 61.5 mV (c) | ss_cold | transistors |
| crossing_pm (own row) | at least 60 degrees | 62.0 degrees (e) | ss, -40 C, 1.32 V | transistors |
| crossing_settle (own row) | at most 10 ns | 9.57 ns (e) | ff, 85 C, 1.32 V, wcs | transistors |
| crossing_startup (own row) | at most 400 ns | 226.0 ns (e) | ff, 85 C, 1.08 V | transistors |

(a) lunwl_ctrl draws no current in ngspice. The flow reports 3.09 mW for it
at 100 MHz with OpenSTA's default switching activity, about 2.6 mA at 1.2 V,
mostly its clock; this stands in `signoff/pending` (logic_power).
(b) Routing DRC, antennas, the kit's KLayout deck without its global density
rules, and the slew, capacitance and fanout limits; the 9 density errors of
a block without fill are printed apart. (c) From `signoff run
signoff/lunwl_selftrim_levels.toml` in the same run, 16 samples at ss_cold
and sf_cold. (d) 22 search cases and 12 field re-run cases of `tests/cases`,
the model's parameters from block runs at tt in the same bench; the two
search cases whose reads end after the falling edge run on the behavioural
array of the unit tests alone. (e) From `signoff run
signoff/lunwl_selftrim_crossings.toml` in the same run, the regulator's loop,
settle and startup benches at the six crossings of the supply, temperature and
passive ranges that the five corners leave out (the settle deck is the first
520 ns of the step deck).

The three drawn blocks passed DRC (the kit's KLayout deck), LVS and
extraction in the same run, each with its own row on the block alone,
extracted:

| Block | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| wl_regulator | regulator_pm, fixed load | at least 60 degrees | 61.1 degrees | sf_cold |
| wl_dac | dac_step, largest step of the 16 codes | at most 25 mV | 24.03 mV | ss_cold |
| row_driver | wl_rise, to 90 % of the code 7 level | at most 0.5 ns | 0.386 ns | ss_cold |

Five planted faults are run: a dead address line (must fail rows_tt), the
word-line driver's drain left off the word line in the row driver's layout
(must fail LVS), the replica column's access device drawn with the pull-ups'
3 um length (must fail model_access_tt, the model row at tt alone),
lunwl_ctrl keeping one guard step in place of two (must fail logic_bench), and the regulator's start-up sense
device left out (must fail startup). All five were caught. `.ci/run` passed
(exit 0) with SIGNOFF PASS for five of the six configurations and SIGNOFF
OPEN for lunwl_selftrim, whose only failing row, the regulator's own
pm_margin at ff_hot, stands in `signoff/pending`. The stretch row is printed
as missed and gates nothing, and the other rows of `signoff/pending` are the
project's own open items (records, CI time and the logic's power), which
signoff does not judge. The whole run took 65.1 minutes on 8 cores with
nothing else running (the write-yield runs paused): 59 minutes of spec check (its runs sum to 441
CPU-minutes), then 6 minutes of planted faults side by side.

The search chose code 8 at tt, 9 at ss_cold, 6 at ff_hot, 12 at sf_cold and
4 at fs_hot in the pattern bench, with no flag raised. Rows not met and parts
not built stand in `signoff/pending`, which CI prints.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with XSPICE and its Icarus shim, xschem, Magic, Icarus Verilog,
OpenROAD with Yosys and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (the
logic's flow), Python 3
(standard library only; the datasheet plots use matplotlib, which `make plots`
installs into a virtual environment under `build/`), the KLayout Python module for `$PYTHON_EXE` (it adds the EXTBlock layer to the drawn resistors and draws the layout pictures) and the `signoff` command. `signoff` is the project's
sign-off tool and is required: only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. Rows that are not met yet stand in
`signoff/pending` with their figures and reasons.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make pattern` | netlists every leaf cell, compiles lunwl_ctrl for co-simulation and runs the pattern bench at the typical corner |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (this is what CI runs) |

`signoff sim signoff/lunwl_selftrim.toml BENCH --corner CORNER` runs one bench
at one corner while working. A whole `make check` runs about 115 bench runs and five planted faults on
8 cores, the six configurations side by side (see the design notes for its
time). The records outside CI are made by `make crossings`, `make write-yield`
and `make margin-yield`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the reason for each device size |
| `spice/` | hand-written levels above the leaves: array, column, macro and top |
| `rtl/` | lunwl_ctrl, the search logic and field re-run, and its co-simulation wrapper |
| `model/` | the timed real-number model of lunwl_macro and its Icarus testbench |
| `flow/` | the OpenROAD flow script of lunwl_ctrl, its configuration and SDC |
| `benches/` | ngspice decks and the measurement scripts of the command benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the logic testbench |
| `doc/` | datasheet, design notes and design review |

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

Every figure below comes from the schematic netlists with estimated wire
loads, in the run named in the last column. The benches that run the search
co-simulate lunwl_ctrl. Nothing is drawn yet, so no figure comes from an extracted layout, and
the timed model of the macro is not built yet.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| function_tt, pattern | 512 bits | 512 bits at every corner | all | A (tt, ss_cold, ff_hot, sf_cold), B (fs_hot) |
| access | at most 4.0 ns | 2.16 ns | ss_cold | A, B |
| search | at most 64 cycles | 48 cycles | all | A, B |
| supply_current | at most 500 uA | 379.3 uA | tt | A |
| level_margin | 40 to 120 mV | 36.5 mV (missed) | fs_hot | C |
| step_size | at most 25 mV | 23.99 mV | ss_cold | C |
| span_low | at least 0 mV | 130.9 mV | fs_hot | C |
| span_high | at least 0 mV | 69.7 mV | sf_cold | C |
| headroom | at least 50 mV | 77.6 mV | fs_hot | C |
| rsnm | at least 90 mV, mean less 3 sigma | 199.5 mV (mean 224.4, sigma 8.3) over the 8 of 16 samples that finished, computed from their printed figures | fs_hot | A |
| loop_pm | at least 55 degrees | 63.2 degrees | sf_cold | A |
| step_settle | at most 20 ns | 6.36 ns | fs_hot | A |
| startup | at most 500 ns | 220.8 ns | fs_hot | A |
| leakage (stretch) | at most 200 pA | 5633 pA (missed) | ff_hot | A |
| model_access, logic, flow rows | | not built | | |

| Run | What |
|---|---|
| A | `make check` on a clean clone, 2026-12-22, 105.5 minutes on 8 cores (579 CPU-minutes) |
| B | `signoff sim signoff/lunwl_selftrim.toml pattern --corner fs_hot`, 2026-12-22, with gear integration |
| C | `signoff sim signoff/lunwl_selftrim.toml trim --corner CORNER` at tt, ss_cold, sf_cold and fs_hot, 2026-12-22, write trials from a supply ramp; ff_hot from run A |

In run A the pattern bench stopped on a too-small time step at fs_hot, 8 of
the 16 rsnm searches did the same, and four of the five trim runs were
stopped before they finished, because their write trials each needed minutes of operating
point. The benches were changed after run A (gear integration in the pattern
bench and in the searches, write trials that ramp their supplies). Run B used
the changed pattern bench. Runs C used the ramped write trials, but their
searches still ran with trapezoidal integration. The searches with gear, and
so the rsnm bench over its 16 samples, have not been run yet.

The supply current leaves out lunwl_ctrl, which Icarus simulates without
current. Rows not met and parts not built stand in `signoff/pending`.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with XSPICE and its Icarus shim, xschem, Icarus Verilog, Python 3
(standard library only; the datasheet plots use matplotlib, which `make plots`
installs into a virtual environment under `build/`) and the `signoff` command. `signoff` is the project's
sign-off tool and is required: only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. Rows that are not met yet stand in
`signoff/pending` with their figures and reasons.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make pattern` | netlists every leaf cell, compiles lunwl_ctrl for co-simulation and runs the pattern bench at the typical corner |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (this is what CI runs) |

`signoff sim signoff/lunwl_selftrim.toml BENCH --corner CORNER` runs one bench
at one corner while working. A whole `make check` runs about 45 benches on
8 cores; its wall time is given with the results.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the reason for each device size |
| `spice/` | hand-written levels above the leaves: array, column, macro and top |
| `rtl/` | lunwl_ctrl, the search logic, and its co-simulation wrapper |
| `benches/` | ngspice decks and the measurement scripts of the command benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the logic testbench |
| `doc/` | datasheet, design notes and design review |

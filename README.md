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
loads, in run A: `.ci/run` (which runs `make check`) on a clean clone,
started 2026-12-22 22:47 UTC, 49 minutes on 8 cores, last line
`SIGNOFF OPEN`, open only on the rows of `signoff/pending`. That clone had
no locked limits beside it, so the lock comparison was not made. Run A was
repeated on a later clean clone with only document changes, with the locked
limits beside it, started 23:43 UTC (50 minutes): the lock comparison
passed and every figure came out the same. The benches that
run the search co-simulate lunwl_ctrl. Nothing is drawn yet, so no figure
comes from an extracted layout, and the timed model of the macro is not built
yet.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt, pattern | 512 bits | 512 bits at every corner | all |
| access | at most 4.0 ns | 2.16 ns | ss_cold |
| search | at most 64 cycles | 48 cycles | all |
| supply_current | at most 500 uA | 382.8 uA | tt |
| level_margin | 40 to 120 mV | 46.2 mV (greatest 64.9) | sf_cold |
| step_size | at most 25 mV | 23.99 mV | ss_cold |
| span_low | at least 0 mV | 106.9 mV | fs_hot |
| span_high | at least 0 mV | 69.7 mV | sf_cold |
| headroom | at least 50 mV | 77.6 mV | fs_hot |
| rsnm | at least 90 mV, mean less 3 sigma | 191.6 mV (mean 219.3, sigma 9.3, smallest sample 195.4) over 16 samples | fs_hot |
| loop_pm | at least 55 degrees | 63.2 degrees | sf_cold |
| step_settle | at most 20 ns | 6.36 ns | fs_hot |
| startup | at most 500 ns | 220.8 ns | fs_hot |
| leakage (stretch) | at most 200 pA | 5633 pA (missed) | ff_hot |
| model_access, logic, flow rows | | not built | |

The search chose code 10 at tt, 13 at ss_cold, 8 at ff_hot, 14 at sf_cold
and 7 at fs_hot, with no flag raised. The pattern bench took 26 minutes at
tt and 34 at ss_cold, one thread each. The supply current leaves out
lunwl_ctrl, which Icarus simulates without current. Rows not met and parts
not built stand in `signoff/pending`.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with XSPICE and its Icarus shim, xschem, Magic, Icarus Verilog, Python 3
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
at one corner while working. A whole `make check` runs about 45 benches on
8 cores in about 50 minutes (run A).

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

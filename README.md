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
loads, co-simulated with lunwl_ctrl, in the sign-off run named in the last
column. Nothing is drawn yet, so no figure comes from an extracted layout, and
the timed model of the macro is not built yet.

RESULTS_TABLE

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

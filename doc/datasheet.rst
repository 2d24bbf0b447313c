lunwl_selftrim datasheet
========================

lunwl_selftrim is a 256-bit single-port SRAM line buffer, 16 words of 16
bits, on IHP SG13G2 sg13_lv devices. It runs from 1.08 to 1.32 V at 100 MHz
between -40 and 85 C. The word lines of the 6T array are driven from a
regulated level (vwl) below the supply. After reset the IP searches for the
lowest level at which its monitor row (row 15) still writes, adds two guard
steps and keeps that level, which raises the read stability of every cell on
the accessed row.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - periphery, regulator and logic
   * - vdda
     - supply
     - equal to vdd
     - array and precharge, separate for leakage measurement
   * - vss
     - ground
     - 0 V
     -
   * - vref
     - input
     - 1.000 V, 1 %
     - reference of the level DAC, at most 10 uA
   * - clk
     - input
     - vdd logic
     - 100 MHz, 50 % duty cycle
   * - rst_n
     - input
     - vdd logic
     - asynchronous reset, low for at least 500 ns after vdd is within range
   * - en, we, addr[3:0], din[15:0]
     - input
     - vdd logic
     - user port, registered by lunwl_ctrl on the falling edge of clk once
       ready is high
   * - recal
     - input
     - vdd logic
     - field re-run request, raised while ready is high and held until
       ready has fallen and risen again; low at power-up and through a
       power-up reset
   * - dout[15:0]
     - output
     - vdd logic
     - read data, held until the next read, 0 after reset
   * - ready
     - output
     - vdd logic
     - search finished, user port active
   * - code[3:0], cal_fail, cal_clip, cal_floor
     - output
     - vdd logic
     - chosen code and search flags
   * - vwl
     - output
     - analog
     - regulated word-line level, for test only

Operation
---------

A rising edge of clk starts an access. The input latches close, the bit-line
precharge is released, and the selected word line rises to vwl. A write pulls
one bit line of each column to ground through the NMOS write driver for the
rest of the high phase. A read discharges one bit line of each column, and a
replica column on the same level fires the sense amplifiers when its own bit
line has fallen. dout holds the word until the next read. The falling edge of
clk ends the access. The word lines fall, precharge starts and the input
latches open.

The user port is registered by lunwl_ctrl on the falling edge of clk, as are
the accesses of the search. A request set up before falling edge F0 is
launched to the macro at F0, accessed at the next rising edge R1, and its read
data are valid within the read access time after R1. A user that samples dout
at the next falling edge F1 gets the word of that request.

::

   clk        __/~~~~\____/~~~~\____/~~~~\____
                      F0   R1     F1
   en, addr   ==X== request ==X=================
                      |     |
   macro port         X=====|==== held until F1
   dout                     |--t_access--X== word, held
                                         ^ sample at F1

The user port, recal and rst_n must be stable from 2.0 ns before the falling
edge of clk that registers them, and may change from the next rising edge on.
These are the constraints with which lunwl_ctrl goes through the OpenROAD
flow, the user's launch at the rising edge taking up to 3.0 ns. The flow met
them with a 5 % derate at the slow and the fast corner of the kit's
Liberty, together with the macro's side: dout valid 4.0 ns after the rising
edge and taken a whole cycle later, and the macro's input latches with
1.0 ns of setup before the rising edge. The worst slack was 0.371 ns at the
slow corner and 0.125 ns at the fast one, with no routing, DRC or antenna
violation (flow bench, 2026-12-23 18:57 UTC).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - vdd, vdda
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - vref
     - 0.990 V
     - 1.000 V
     - 1.010 V
   * - junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - clk frequency, 50 % duty cycle
     -
     - 100 MHz
     - 100 MHz
   * - rst_n low after vdd is within range
     - 500 ns
     -
     -

Search
------

.. list-table::
   :header-rows: 1

   * - Flag
     - Set when
   * - cal_fail
     - no probe wrote, code 15 included, and code 15 is used untested
   * - cal_clip
     - the lowest writing code plus two exceeded 15
   * - cal_floor
     - code 0 wrote, so the minimum writing level lies below the range

The code levels are vref (27 + code) / 42, from 0.643 V at code 0 to vref at
code 15 in steps of vref / 42.

The chosen code is valid at the supply and temperature of the search. The
minimum writing level rises with the supply and as the temperature falls,
while the code levels follow vref. So a code found at 85 C and 1.08 V fails
to write at -40 C and 1.32 V. After the supply rises or the temperature
falls, a re-run (recal) or a reset must run the search again before the next
write.

Under mismatch the search keeps the chosen level two codes above the monitor
row's minimum writing level W. The margin, the chosen level less W on the
same die, and the write yield of the whole array at the chosen level were
recorded with fixed-seed mismatch at the two corners where W sits nearest the
ends of the range, with the drawn blocks extracted.

.. list-table::
   :header-rows: 1

   * - Record
     - sf_cold
     - fs_hot
   * - margin, 8 samples a corner (``make margin-yield``, 2026-12-24 07:39 UTC)
     - 46.0 to 64.4 mV, codes 13 and 14
     - 52.4 to 71.4 mV, codes 5 to 7
   * - write yield, 16 samples a corner (``make write-yield``, 2026-12-24
       09:41 UTC)
     - 512 bits in every sample, codes 12 to 14
     - 512 bits in every sample, codes 5 to 7

No sample raised a flag or clipped. The largest step between codes reached
25.14 and 25.48 mV in two fs_hot samples of the margin record, over the
25 mV that the nominal ladder meets (signoff/pending).

Word-line regulator
-------------------

The code levels are regulated from vdd by a two-stage amplifier and a PMOS
pass device (24 um), with a 20 kOhm bleed and 2 pF of decoupling on vwl.
The amplifier is biased by a constant-gm reference, so its transconductance
and the loop's crossover hold over supply and temperature, and vref feeds
only the level string (7.5 uA at tt). At power-up the reference holds the
pass device off until it runs, and the amplifier then brings vwl up from
below. With its DAC and the word-line load the regulator draws 128 uA from
vdd at tt, the bleed included, at code 15 with no access (operating point,
extracted), against 106.5 uA with the resistor bias it replaced.

.. list-table::
   :header-rows: 1

   * - Figure, extracted
     - Worst over the five corners and six crossings
     - Row
   * - start-up from the end of a 100 ns supply ramp to within 10 mV of the
       code 15 tap
     - 274.7 ns (fs_hot)
     - at most 500 ns; own row 400 ns
   * - phase margin, codes 0 and 15, word-line load
     - 59.2 degrees (ff_hot, code 0); 62.0 at the crossings
     - at least 55 degrees; own row 60
   * - settling to 10 mV after a one-code step
     - 9.57 ns (ff, 85 C, 1.32 V, wcs passives)
     - at most 20 ns; own row 10 ns
   * - input offset, one sigma of 16 samples
     - 4.43 mV (ss_cold)
     - own row 5 mV

The figures of this table come from the clean-clone sign-off named under
Results (the five corners, the crossings and the levels configurations). The crossings are ss at -40 C and 1.32 V, ff
at 85 C and 1.08 V, ss at -40 C and 1.08 V with bcs passives, ff at 85 C and
1.32 V with wcs passives, and tt with wcs and with bcs passives.

Field re-run
------------

A re-run tracks the drift of the cells' thresholds in the field, and a
change of supply or temperature since the last search. recal,
registered at a falling edge while ready is high, lets the access registered
at the same edge complete and then drops ready. lunwl_ctrl reads the row that
its row counter holds into the saved-data register, runs the search of the
start-up on that row, writes the saved word back at the new code and reads
the row of the user's last read once more, so that dout holds the user's
word again when ready rises. The first re-run takes row 15, the next rows 0,
1 and so on, so 16 re-runs visit every row. A re-run keeps ready low for 48
to 61 cycles (logic testbench). dout follows the re-run's reads while ready
is low.

lunwl_ctrl keeps the lowest writing code of each row in a table of 16
entries, every entry taking row 15's result at start-up, and chooses
min(highest entry + 2, 15). A drift in either direction is therefore
followed within 16 re-runs. After a re-run the flags describe the highest
entry: cal_fail when some row did not write at code 15, cal_clip when the
highest entry is 14 or 15, and cal_floor when every row wrote at code 0.

A reset that arrives while a re-run holds probe data in its row is deferred
as long as recal stays high. lunwl_ctrl returns to the code in use before
the re-run, writes the saved word back and then applies the reset, so no
user data are lost. At power-up no re-run is active and the reset acts at
once. recal must be low at power-up, since no register can tell a re-run
from its power-up state, and a user who drops recal during a re-run and then
resets can lose the row under test.

Timed model
-----------

model/lunwl_macro.sv is a timed real-number model of the macro for
simulations of a system around it. It has the macro's ports, with vref, vwl
and the supplies as ``real``, and is driven by lunwl_ctrl as the macro is.
An access at code k runs at the level vref (27 + k) / 42 plus the regulator's
offset at that code, less the droop of one access. On a read the word line
and the replica word line rise as ramps to that level, the cells' read
current discharges the bit-line capacitance, and the replica column fires the
sense amplifiers when its bit line reaches half the supply. dout follows
after the sense delay at the bit-line split of that moment. A read that has
not fired by the falling edge of clk leaves dout as it was. A write lands in
a cell only where the access level reaches that cell's minimum writing level.

The parameters are read from the file named by ``+model_params``, one
``name index value`` a line, in volts, amperes, farads and seconds. The model
bench writes it from block simulations at each corner, and the model stops on
a missing, repeated, unknown or impossible entry.

.. list-table::
   :header-rows: 1

   * - Name
     - Entries
     - Meaning
   * - offset
     - 16
     - level of each code less its ideal tap
   * - current_level
     - grid
     - word-line levels of the read-current tables
   * - cell_high, cell_mid, replica_high, replica_mid
     - grid
     - read current of a data cell and a replica cell with the bit line at
       bl_high and at bl_mid
   * - bl_high, bl_mid
     - 1
     - bit-line voltages of the two current sweeps
   * - c_bl, c_rbl
     - 1
     - data and replica bit-line capacitance
   * - front_level
     - grid
     - settled levels of the word-line tables
   * - droop
     - grid
     - fall of vwl during one access
   * - wl_start, wl_rise, rwl_start, rwl_rise
     - grid
     - start from the clock edge and 0 to 100 % rise of the word line and
       the replica word line
   * - sae_transition, sae_delay
     - 2
     - delay from the replica bit line at half supply to sae, against its
       transition time
   * - sense_split, sense_rise, sense_fall
     - 2
     - delay from sae to dout against the bit-line split, rising and falling
   * - w
     - 1
     - minimum writing level of a cell

``+model_seed=N`` seeds the array's power-up contents (default 1). dout
powers up unknown and is cleared while rst_n is low. Every cell has two
minimum writing levels, for taking a 1 and for taking a 0, both w at the
start. A testbench gives a die's spread or a threshold drift with the task
``set_minimum_writing_level(row, column, one, zero)``, and
``access_level(k)`` returns the level of an access at code k. The read is
integrated in steps of the parameter STEP_NS (1 ps by default).

Results
-------

Every figure below comes from the clean-clone sign-off run of 2026-12-24
started 11:01 UTC (commit c387910). wl_regulator, wl_dac and row_driver ran
on their extracted layouts (capacitance only), every other cell on its
schematic with the wire loads of spice/array.spice and spice/macro.spice.
The rows of the first table are transistor figures at the five corners of
the specification, except the last, which compares the timed model with a
transistor read at the code that the model's own search chose.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - bits written and read back
     - 512
     - 512
     - 512
     - 512
     - 512
     - 512
   * - code chosen by the search
     - 
     - 8
     - 9
     - 6
     - 12
     - 4
   * - read access (ns)
     - at most 4.0
     - 1.48
     - 2.30
     - 1.11
     - 1.16
     - 1.92
   * - search (cycles after reset)
     - at most 64
     - 48
     - 48
     - 48
     - 51
     - 48
   * - supply current, reads and writes at 100 MHz (uA)
     - at most 500
     - 427.7 for the macro alone, missed with lunwl_ctrl
     - 
     - 
     - 
     - 
   * - chosen level above the minimum writing level (mV)
     - 40 to 120
     - 66.0
     - 56.2
     - 61.4
     - 60.7
     - 66.4
   * - largest step between codes (mV)
     - at most 25
     - 23.77
     - 24.01
     - 23.52
     - 23.54
     - 24.37
   * - minimum writing level above code 0 (mV)
     - at least 0
     - 124.2
     - 160.0
     - 79.7
     - 221.7
     - 29.6
   * - code 15 above the minimum writing level (mV)
     - at least 0
     - 232.4
     - 200.2
     - 273.1
     - 131.3
     - 331.2
   * - supply above code 15 (mV)
     - at least 50
     - 199.4
     - 70.2
     - 328.1
     - 329.9
     - 68.0
   * - regulator phase margin (degrees)
     - at least 55
     - 67.3
     - 67.0
     - 59.2
     - 62.3
     - 67.9
   * - regulator settling after a one-code step (ns)
     - at most 20
     - 8.2
     - 9.4
     - 7.4
     - 7.1
     - 9.5
   * - regulator start-up after the supply ramp (ns)
     - at most 500
     - 177.5
     - 240.9
     - 135.4
     - 126.7
     - 274.7
   * - regulator within 2 mV after four codes up (ns)
     - at most 70
     - 8.9
     - 40.8
     - 8.0
     - 21.0
     - 27.0
   * - model read access against the transistors (%)
     - at most 10
     - 0.45
     - 0.95
     - 0.01
     - 0.54
     - 0.38

Some rows are taken at one corner or from one run of their own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - read SNM at the chosen level, mean less 3 sigma
     - at least 90 mV
     - 200.3 mV over 16 samples
     - fs_hot
     - transistors
   * - regulator input offset, one sigma of 16 samples
     - at most 5 mV
     - 4.43 mV
     - ss_cold
     - transistors
   * - supply above code 15, every sample
     - at least 50 mV
     - 61.5 mV
     - ss_cold
     - transistors
   * - failures of the logic bench
     - 0
     - 0
     - tt parameters
     - lunwl_ctrl around the model
   * - outputs unknown after reset
     - 0
     - 0
     - tt parameters
     - lunwl_ctrl around the model
   * - routing and design-rule violations of lunwl_ctrl
     - 0
     - 0
     - routed block
     - OpenROAD flow
   * - worst slack of lunwl_ctrl, 5 % derate
     - at least 0 ns
     - 0.371 ns slow, 0.125 ns fast
     - slow and fast Liberty
     - OpenROAD flow
   * - standby leakage a bit
     - 200 pA (stretch)
     - 6087 pA, missed
     - ff_hot
     - transistors

The offset and the headroom under mismatch come from the levels
configuration of the same run. The logic bench runs lunwl_ctrl around the
model in Icarus, with the model's parameters from block runs at tt made in
that bench, through 22 search cases, 12 field re-run cases with seeded user
traffic, resets at every half cycle of a re-run and recal during a user
access. Two further search cases, whose reads end after the falling edge,
run on a behavioural array in the unit tests. The supply current leaves out
lunwl_ctrl, which the flow puts at 3.09 mW at 100 MHz with its default
switching activity, so the IP misses the supply current row. The
regulator's own margin rows (phase margin at least 60 degrees, one-code
settling at most 10 ns, start-up at most 400 ns) run at the five corners
and at the six crossings of the ranges; they hold everywhere save the phase
margin at ff_hot, 59.2 degrees, which stands in signoff/pending.

.. figure:: img/search_tt.png

   vwl during the search at tt. The code steps from 15 to 7, 3, 5 and 6, the
   word lines of the monitor row and the replica row droop vwl on every
   access, and ready rises 48 cycles after rst_n with code 8. From the
   pattern bench.

.. figure:: img/butterfly_fs_hot.png

   Read butterfly of a bit cell at the level chosen by the search, fs_hot,
   first mismatch sample of the rsnm bench.

.. figure:: img/step_tt.png

   Code steps of the regulator with the word-line load at tt (step bench),
   the DAC tap and vwl, with one word line switching from 1710 ns.

.. figure:: img/loop_tt.png

   Loop gain of the regulator broken at its feedback input, codes 0 and 15,
   tt (loop bench).

.. figure:: img/access_corners.png

   Read access at the model's code over the five corners, transistors
   against the model (model bench). The dashed line is the 4.0 ns limit.

The plots above are drawn by ``make plots RUN=...`` (doc/plots.py) from the
run folder of the clean-clone sign-off named under Results.

Drawn blocks
------------

The regulator, its DAC and the row driver are drawn, each by a Magic script
of its own (layout/), from the kit's device generators. Every figure of the
results above is simulated with the extracted netlists of these three blocks
(capacitance only) and the schematics of every other cell, with the wire loads
of spice/array.spice and spice/macro.spice.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - wl_regulator
     - 87 um by 152 um
     - input pair, tails, folding sources, cascodes and mirror as ABBA halves
       with dummies at both ends; the constant-gm core's one unit between
       its four in one row with the tails' unit; CC and CL as four equal
       cmim units each; pass device in one row of fingers with its gate fed
       from both ends
   * - wl_dac
     - 60.3 um by 34.8 um
     - 42 equal rppd units in one row, a dummy unit at each end, taps on the
       side of the transmission gates
   * - row_driver
     - 10.6 um by 4.0 um
     - at the 4.0 um pitch of an array row, vwl and the word line on metal 2

.. figure:: img/wl_regulator_layout.png

   wl_regulator as drawn by layout/wl_regulator.tcl, from the GDS that
   ``make layout`` builds, drawn by ``make layout-png`` (doc/layout_png.py).

.. figure:: img/wl_dac_layout.png

   wl_dac, from the same build.

.. figure:: img/row_driver_layout.png

   row_driver, from the same build.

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

Setup and hold of the user port are those of lunwl_ctrl's registers at the
falling edge. They come from the flow's timing report, which is not run yet.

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

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - read access
     - 4.0 ns
     - 2.16 ns
     - ss_cold
   * - search
     - 64 cycles
     - 48 cycles
     - every corner
   * - supply current, alternating reads and writes at 100 MHz
     - 500 uA
     - 382.8 uA, lunwl_ctrl excluded
     - tt
   * - chosen level above the minimum writing level
     - 40 to 120 mV
     - 46.2 mV (greatest 64.9 mV)
     - sf_cold
   * - read SNM at the chosen level, mean less 3 sigma
     - 90 mV
     - 191.6 mV over 16 samples
     - fs_hot
   * - regulator phase margin
     - 55 degrees
     - 63.2 degrees
     - sf_cold
   * - regulator settling after a one-code step
     - 20 ns
     - 6.36 ns
     - fs_hot
   * - regulator start-up after the supply ramp
     - 500 ns
     - 220.8 ns
     - fs_hot
   * - standby leakage a bit
     - 200 pA (stretch)
     - 5633 pA, missed
     - ff_hot

The figures come from the schematic netlists with estimated wire loads, in
the sign-off run of 2026-12-22 started 22:47 UTC (run A of the README). The chosen codes were 10 (tt), 13
(ss_cold), 8 (ff_hot), 14 (sf_cold) and 7 (fs_hot).

.. figure:: img/search_tt.png

   vwl during the search at tt. The code steps from 15 to 7, 11, 9 and 8,
   the word line of the monitor row droops vwl on every access, and ready
   rises 48 cycles after rst_n with code 10. From the pattern bench of the
   sign-off run of 2026-12-22 (run A), drawn by ``make plots`` (doc/plots.py).

.. figure:: img/butterfly_fs_hot.png

   Read butterfly of a bit cell at the level chosen by the search, fs_hot,
   first mismatch sample of the rsnm bench in the same run.

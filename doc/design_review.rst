Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and saw only the specification and the plan. Each finding below names the case
that fails, its severity, the fix taken into the design, and the bench or test
that covers it now. A second reading of the plan and the specification found
two more cases (R1 and R2).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - rst_n released at the end of the supply ramp while vwl is still
       rising. The first probes then run below their levels, fail, and the
       search picks code 14 or 15, far above the minimum writing level.
     - high
     - rst_n must stay low until 500 ns after vdd is in range. Every bench
       that runs the search ramps the supply in 100 ns and releases rst_n
       502 ns later. The pattern bench prints vwl at release against the
       code 15 level (vwl_release_gap_mv).
     - pattern, trim and rsnm benches, startup row
   * - DR2
     - An access to row r is followed by one to row r+1 with opposite data.
       If the input latches open while wl_en is still falling, row r+1's
       word line pulses against bit lines still driven for row r.
     - medium
     - The latch gate and the precharge gate are both clk or wl_en, so
       neither opens before the word line enable has fallen. Every delay on
       wl_en is on its rising edge only.
     - pattern bench (adjacent rows hold opposite data), bits_ok
   * - DR3
     - A NAND-only 2-to-4 predecoder gives active-low lines, and NAND row
       gates on them select the wrong rows.
     - low
     - The predecoder is NAND2 and inverter, active high.
     - pattern bench, which addresses all 16 rows
   * - DR4
     - After the step from code 15 to code 7, vwl is still up to 10 mV high
       because the pass device only sources. A cell that writes only 8 mV
       above level 7 passes falsely.
     - medium
     - A bleed of about 30 uA pulls vwl down. lunwl_ctrl waits 4 cycles
       after a step of four codes or more and 3 otherwise.
     - step bench (8-code downward step, settle8_ns), level_margin row
   * - DR5
     - The minimum writing level sits between codes 14 and 15. The search
       then picks code 15 with one guard step and no flag, and a level
       above code 15 leaves code 15 untested.
     - medium
     - A fifth probe tests code 15 when the first four fail. cal_clip is
       set when c + 2 exceeds 15. The cell is sized so that the minimum
       writing level lies inside codes 1 to 12.
     - logic testbench cases (never writes, only 15 writes, c = 14), run
       on the behavioural array in the unit tests and on the model in the
       logic bench (logic_bench row), trim bench at sf_cold
   * - DR6
     - The chosen level follows the worst of the monitor row's 32 half
       cells while the array needs the worst of 512. The gap averages
       21 mV and no bench sees it.
     - medium
     - A make target writes every cell of the array at each rsnm sample's
       chosen level and reports the worst cell against the monitor row.
     - ``make write-yield`` (design notes, write yield under mismatch)
   * - DR7
     - The dout latches and the saved-data register are unknown through
       reset, so the reset test fails.
     - medium
     - rst_n clears the output latches in the sense amplifiers and every
       register of lunwl_ctrl.
     - logic bench around the model (logic_reset row, lunwl_ctrl's outputs
       and the model's dout and vwl), pattern bench (dout_release_ones)
   * - DR8
     - At fs_hot the minimum writing level lies below code 0, and at
       sf_cold above code 12. The level follows the supply and the
       temperature while the codes follow vref.
     - high
     - The minimum writing level of one cell was measured at every corner
       before the regulator was built. It lies between codes 2.8 (fs_hot)
       and 11.0 (sf_cold), so the tap offset (27) and the pull-up (1.5 um
       by 3 um) were kept. The trim bench measures it again with the whole
       macro and the real regulator.
     - trim bench at every corner: span_low, span_high, level_margin
   * - DR9
     - At ff_hot with only the bleed flowing, the vwl pole and the OTA's
       Miller pole both fall below the crossover.
     - medium
     - 60 uA for the regulator with a 30 uA bleed, crossover about 15 MHz,
       Miller capacitors only around inverting stages, compensation set
       from a broken-loop ac analysis with the real load.
     - loop row at every corner
   * - DR10
     - A monitor-row write at ff_hot takes 22 to 25 fC of word-line charge,
       which droops 0.9 pF of decoupling by 25 mV, so the search writes
       about a step below the static level.
     - medium
     - 2 pF of cmim on vwl, with the bleed sized for it.
     - step bench with a word line switching (droop_mv), pattern bench
       (droop_mv)
   * - DR11
     - The pattern bench needs 131 cycles, over the 30-minute default run
       limit.
     - high
     - Writes and reads are interleaved so that supply current needs no
       extra cycles, code levels are taken by operating point, long benches
       set minutes = 180 or 90, faults go on short benches. The simulation rate
       was measured at about 13 s of CPU a cycle, so the rsnm search runs on
       a monitor slice of the array.
     - CI wall time of each run
   * - DR12
     - Code 0 to 1 at ss_cold: the transmission gate's NMOS has no drive
       and an NMOS input pair has about 0.1 V for its tail.
     - medium
     - One level of 16 switches with the PMOS sized for at most 10 kOhm,
       an OTA input pair in weak inversion with a low-headroom tail.
     - step bench (code 0 to 1), step_size row
   * - DR13
     - The trim bench would force vwl with a source, which hides the droop
       that the search sees.
     - medium
     - The trim bench holds code 15 and trims vref, so the real regulator
       sets the level, and records the settled vwl at the threshold.
     - trim bench
   * - DR14
     - The precharge sat on vdd in one place and vdda in another, and the
       supply current left out the logic without saying so.
     - low
     - The precharge is on vdda. The supply current figure states that it
       leaves out lunwl_ctrl, which draws nothing in ngspice.
     - standby and pattern benches, datasheet
   * - R1
     - A dead address line (addr[3] miswired so that rows 8 to 15 select
       rows 0 to 7) passes a pattern that writes row k and then reads row
       k-1, because every read comes before the alias is overwritten. So
       can two word lines rising together.
     - high
     - The pattern bench writes the checkerboard into every row first, then
       reads each row just before writing its inverse, and reads every
       inverse last. An aliased row is then read after its alias was
       inverted.
     - pattern bench, unit test of the pattern order against aliased and
       doubled rows
   * - R2
     - The user port could be read as passed through or as registered, and
       the read latency differs by one cycle between the two.
     - medium
     - lunwl_ctrl registers the user port on the falling edge. Setup and
       hold are to that edge, the access runs at the next rising edge, and
       the 4.0 ns read access counts from that rising edge.
     - logic testbench (user read and write after ready), datasheet timing

Review of the macro after its first sign-off
--------------------------------------------

The netlists and the waveforms of a clean-clone sign-off run (pattern, trim
and rsnm at all five corners, schematic) were read for faults that the rows
did not show. The plan's second review added P1 and P2. Figures below name
their runs, which are described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The pull-ups (1.5 um by 3 um) cannot fit the 2.9 um by 1.9 um cell
       that the array's wire loads assumed, so every word-line and bit-line
       load was low, and with it access time, droop and supply current.
     - medium
     - The outline is taken from a placement of the six devices, 5.4 um by
       4.0 um, and every wire load of the array, the replica column and the
       lines along the row drivers and columns is derived from it. The row
       driver is drawn at the 4.0 um pitch.
     - pattern and step benches at every corner
   * - V2
     - At sf_cold on nominal devices the search chose code 14 and
       span_high was 69.7 mV. With mismatch, one sample failed every probe
       and two clipped at code 15 with margins of 16 and 33 mV.
     - high
     - W lowered by a wider access device (0.42 um), the regulator's offset
       cut to under 5 mV one sigma (V7), no limit eased. In the clean-clone
       sign-off of 2026-12-23 the trim bench gives W of 0.863 V at sf_cold,
       code 12 and span_high 128.2 mV. The write-yield run of 32 samples
       chose code 13 or 14 at sf_cold and 5 or 6 at fs_hot with no flag, and
       every sample wrote all 512 bits (two of fs_hot judged from reruns
       with reltol 1e-4 after ngspice stopped on too small a time step).
     - ``make write-yield``: every sample's code, flags and failing bits
   * - V3
     - vwl droops 18 to 33 mV at each access, more than a code step at
       sf_cold, because every access charges the selected and the replica
       word lines from vwl.
     - medium
     - The regulator benches now switch both word lines, and the droop is
       29.6 to 35.1 mV in the step bench and 17.8 to 31.9 mV in the pattern
       bench. It is budgeted per corner against the step size in the design
       notes. It
       lowers the level of the search's probes and of every later write
       alike, so it stays inside W as the trim bench measures it and is not
       reduced further.
     - droop_mv of the pattern and step benches
   * - V4
     - After an upward step of four codes lunwl_ctrl waited 4 cycles, while
       the regulator needed 55 to 70 ns to come within 2 mV.
     - medium
     - lunwl_ctrl waits 7 cycles (70 ns) after an upward step of four codes
       or more. The search makes only one such step (7 to 11), which the
       step bench measures to 2 mV as settle_up4_2mv_ns, against a row of
       at most 70 ns. Worst 44.5 ns at ss_cold, extracted.
     - step bench at every corner (upward_settle row), logic testbench
   * - V5
     - The whole sign-off took 46 to 50 minutes and 358 CPU-minutes on 8
       cores, and every drawn block adds runs.
     - medium
     - The trim search runs on the monitor slice, as the rsnm search does,
       and the bisection costs four write trials where it used to cost six.
       The pattern deck and the searches factor with KLU and step up to
       2 ns where nothing moves; the pattern deck then took 20.0 minutes at
       tt and 20.6 at ss_cold with four runs side by side, with every locked
       figure the same to 0.06 % (design notes, solver and step limit). The CPU minutes of every bench are tabled in the design
       notes from one whole run. The idle rows of the monitor slice are
       merged by parity (trim search 5.9 against 8.2 minutes at tt, same
       figures) and the five configurations sign off side by side. Not
       closed: the clean-clone run of 2026-12-24 started 01:44 UTC, with the
       model, logic and flow benches, took 67.2 minutes on 8 cores against
       60; its runs sum to 327 minutes and the planted dead address reran
       the pattern bench at tt after the spec check (W4 below).
     - CI wall time and the per-bench CPU table
   * - V6
     - A planted dead address line on the pattern bench could aim at a row
       that runs at tt only, yet it was not run.
     - low
     - The fault tests/faults/dead_address.patch (address bit a1 of the
       predecoder taken from a0) must fail rows_tt, the rows bench at tt
       (W4 below); it failed function_tt before.
     - ``signoff run``, faults check
   * - V7
     - The regulator's input offset was about a code step: the whole ladder
       moved by -27 to +35 mV from sample to sample, the same at code 0 and
       code 15, which puts code 15 under W at sf_cold or starves the pass
       device at ss_cold.
     - high
     - The OTA's input pair, tails, folding sources and mirror were enlarged
       for about 5 mV one sigma, and the loop was compensated again for the
       larger gate loads.
     - levels bench, 16 samples at ss_cold and sf_cold (levels_offset and
       levels_headroom rows)
   * - P1
     - Code 15 is vref itself, so W at sf_cold must be at most 0.867 V,
       while it measured 0.913 V, and a +44 mV mismatch sample clipped.
     - high
     - Access device 0.3 to 0.42 um at 0.18 um. The trim bench gives W of
       0.863 V at sf_cold and 0.682 V at fs_hot, inside both bounds
       (clean-clone sign-off of 2026-12-23, blocks extracted). With its
       write trials moved after the regulator has settled, the trim bench
       gives 0.863 V and 0.685 V (design notes, write trials before the
       level settled).
     - trim bench at every corner (span_high, level_margin), write-yield
       run at sf_cold and fs_hot
   * - P2
     - Layout matching removes gradients but not random mismatch, so an
       ABBA pair of the first sizes would keep about 30 mV of offset, and
       the window does not hold W with it.
     - high
     - The pairs that refer mismatch to the input were sized from a
       mismatch run, for an offset of 3.8 and 4.1 mV one sigma at ss_cold
       and sf_cold on the schematic, 2.7 and 2.9 mV extracted. The loop,
       step and DAC benches were run again.
     - levels bench with 16 samples, loop and step rows

   * - P3
     - recal re-runs the search on row 5 and, after 0xAAAA is written into
       it, rst_n falls. Reset clears the saved-data register and the
       start-up search restores row 15 only, so row 5 keeps the probe
       pattern and no flag says so.
     - medium
     - rst_n is synchronised in lunwl_ctrl. While a re-run holds probe data
       in its row and recal is still high, the reset reaches neither the
       registers nor the macro (m_rst_n); lunwl_ctrl returns to the code in
       use before the re-run, writes the saved word back and then lets the
       reset through. At power-up the reset acts at once, so recal must be
       low then. With recal low, a lockstep run against the start-up-only
       lunwl_ctrl over 42,852 falling edges and 400 random resets gave no
       output difference.
     - testbench of lunwl_ctrl, on the behavioural array (make test) and
       on the model (logic bench, logic_bench row): rst_n falling at each of
       140 half-cycles of a re-run, pulses of 300, 4 and 2 ns, every row
       checked afterwards, none lost
   * - P4
     - A user read of row 3 launched with recal high: dout holds row 3's
       word for one cycle, then carries the re-run's reads, and still holds
       the last checkerboard when ready rises.
     - medium
     - Before ready rises, lunwl_ctrl reads once more the row of the
       user's last read. The datasheet says that dout follows the re-run
       while ready is low.
     - testbench of lunwl_ctrl, on the behavioural array and on the model
       (logic_bench row): dout after every re-run equals the user's last
       read
   * - P5
     - A model compared with a transistor read at the code the search chose
       needs the transistor search in the same run, 4 to 7 CPU-minutes
       before the read, at five corners and again for the planted model
       fault.
     - medium
     - The model runs its own search in Icarus, with the real lunwl_ctrl,
       and its code is held on the transistor macro for a write and a read
       from a supply ramp. The model bench takes 3.2 to 3.9 CPU-minutes a
       corner.
     - model bench at every corner (model_access row), per-bench CPU table

Review of the regulator and the trim bench
------------------------------------------

The netlists, the layouts and the design notes of the macro after its logic
and flow were built, a clean-clone sign-off of it and mismatch runs of its
benches were read for the room the IP keeps. S5 comes from the plan's third
review. Figures name their runs, which are described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - Start-up took 573.5 ns at ff, 85 C, 1.08 V, over the 500 ns that
       rst_n is held, and 462.7 ns at fs_hot, so the search probed on a
       level still moving. Phase margin was 57.5 degrees (loop, sf_cold)
       and 56.2 degrees for the regulator alone, extracted. The first stage
       was biased by resistors from vdd and the pass gate crawled up
       through the Miller capacitor after the ramp.
     - high
     - A constant-gm bias with its own start-up, which holds the pass gate
       at vdd and the first stage's output low until the core runs, so the
       gate slews down under the loop with the whole error. A 1 um mirror,
       a 24 um pass device, and RD, CC and RZ set for offset and margin
       together. Extracted, over the five corners and the six crossings: start-up at
       most 274.7 ns (fs_hot; 226.0 ns at ff, 85 C, 1.08 V), one-code
       settling at most 9.57 ns, phase margin at least 62.0 degrees save
       ff_hot, and 61.1 degrees for the regulator alone. Not closed: the
       loop's phase margin at ff_hot, code 0, is 59.2 degrees against the
       own row of 60 (signoff/pending, three attempts in the design notes).
     - loop, step and startup rows and the own pm_margin, settle_margin and
       startup_margin rows at the five corners, the crossing rows of
       signoff/lunwl_selftrim_crossings.toml, regulator_pm (now at least
       60 degrees)
   * - W3
     - Write trials and the write-yield runs had no retry, and the record
       leaned on two reruns by hand after "timestep too small".
     - medium
     - The cause is the bench's reference: vref is driven through 100 Ohm
       with only the string's end on the node, and a rows deck that stopped
       there at 900.954 ns ran through with 1 pF on vref (design notes,
       solver of the rows bench). The benches keep the bare source, the
       harder case for the DAC's kickback. The write trials and the ladder
       runs integrate with gear, and both they and the pattern runs of
       ``make write-yield`` are run once more with reltol 1e-4 after a stop
       on the time step (the latter side by side), and the record marks
       such runs.
     - unit tests of the retries; ``make write-yield`` on the constant-gm
       regulator, extracted (started 2026-12-24 09:41 UTC): all 32
       samples wrote all 512 bits with no flag, four of them through the
       target's own rerun
   * - W4
     - The planted dead address reran the 20-minute pattern bench at tt
       after the spec check, and the whole run took 67 to 75 minutes.
     - medium
     - The fault is aimed at the rows bench (the macro alone, every row
       written with its own word and read back at code 12, 4.3 CPU-minutes
       at tt), which misses 32 bits with the fault; function_tt stays on
       the pattern bench. The faults then took 10 minutes in place of 23,
       but the whole run took 71.8 minutes, with the crossings added
       (clean-clone sign-off of 2026-12-24 started 06:22 UTC). The crossings
       then moved to a 520 ns settle deck, the rows deck to trapezoidal
       integration first (its gear run had stopped and run twice), and the
       replica fault to the model row at tt alone: the clean-clone sign-off
       started 11:01 UTC took 65.1 minutes, under the 70.9 minutes of the
       clean-clone run of 600af55, still over the aim of 60 (signoff/pending).
     - rows_tt row, faults check, CI wall time
   * - W8
     - Under mismatch the trim bench searched on the whole IP and bisected
       W on lunwl_macro alone, which draws other devices for the same
       sample, so its margin compared two dies.
     - high
     - The write trials and a short ladder run use the search deck's
       instances in the same order, with the logic replaced by sources
       through its own bridges; every drawn device value of the three decks
       is compared before the margin is taken. The margin is the search's
       own settled level less W. The rsnm butterfly cell stays an
       independent draw, since it stands for a cell that played no part in
       choosing the level.
     - unit tests of the deck edit and the die check; ``make margin-yield``
       (8 samples at sf_cold and 8 at fs_hot, run of 2026-12-24 07:39 UTC):
       every margin from 46.0 to 71.4 mV, no flag
   * - S5
     - A bias taken from vref through rppd would add at least 6 uA to the
       string's 7.5 uA, over the vref port's 10 uA.
     - low
     - The constant-gm core runs from vdd and draws nothing from vref.
     - vref_ua of the standby bench (7.46 uA at tt, the string alone)
   * - W9
     - The documents showed the supply current row met; lunwl_ctrl draws
       about 2.6 mA (flow, 2026-12-23 18:57 UTC) beside the macro's 427.7 uA
       (pattern bench, tt).
     - medium
     - README, datasheet and pending state the row missed.
     - logic_power in signoff/pending
   * - W10
     - The datasheet let the chosen code pass as valid over the supply and
       temperature ranges.
     - medium
     - It now says the code holds at the search's conditions; recal or
       reset after a supply rise or temperature fall.
     - no bench

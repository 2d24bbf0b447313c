Design notes
============

Each entry is a failure met while the macro was brought up, with its cause
and the fix that was taken. Figures name the bench and corner that made them.

Simulation set-up
-----------------

Second co-simulated module in one ngspice run
   The pattern bench first drove the user port from a second Icarus module
   through d_cosim. ngspice stopped with "VVP simulation has already run",
   because the ivlng shim holds one Icarus simulation a process. The user
   port is now driven by a PWL include that ``benches/pattern_stimulus.py``
   writes into ``build/benches``, and lunwl_ctrl is the only co-simulated
   module.

Ports wider than 32 bits
   The ivlng shim passes at most 32 bits a port, so a single input vector of
   the whole macro port was cut short. The wrapper ``lunwl_ctrl_cosim`` splits
   the inputs into two vectors (dout, 16 bits, and the rest, 24 bits).

Time-step count doubled by the XSPICE devices
   With the bridges and d_cosim in the netlist, ngspice lowers trtol to 1 and
   the run took about twice the time points. The benches that co-simulate set
   ``xtrtol=7``, because the logic only switches on clock edges.

Print step as a time-step limit
   A pattern run with ``tran 20p`` took 39 s of CPU a cycle against 9 s with
   ``tran 0.5n`` at the same accuracy of the figures, because the second
   argument of ``tran`` also caps the step. The benches give a coarse print
   step.

Icarus and ``$isunknown`` of a concatenation
   In the logic testbench ``$isunknown({a, b})`` over output-driven
   variables returned 0 with one of them unknown. Each output is now tested
   on its own.

Search logic clocked twice a cycle
   The first pattern run at tt with the whole macro wrote and read the
   checkerboard correctly after ready, but the search had failed every probe
   and finished in 29 cycles instead of 57. A trace of the co-simulated clock
   showed two falling edges 16 ps apart on every clock edge. The adc_bridge
   had separate low and high thresholds, so each edge passed through an
   unknown value, and Icarus counts both 1 to x and x to 0 as falling edges.
   The search state machine ran at twice the clock rate, while the user
   port, which only registers its inputs, was not disturbed. The bridge now
   has one threshold at half the supply.

Analog step rejected after a logic event
   The rsnm search at fs_hot stopped on the Icarus shim's message "time
   reversal in Icarus Shim VPI" at a falling clock edge. ngspice had
   rejected a time step after the logic had taken the edge. The search
   itself finished correctly (47 cycles, code 5), but a replayed edge could
   clock the search logic twice. The co-simulation wrapper now drops a clock
   change within 100 ps of the previous one, the time precision is 10 ps so
   that reversals shorter than a tick pass silently, and the command benches
   no longer count the shim's message as a failed run.

Regulator
---------

OTA input stage at the top code
   A mirror-loaded NMOS input pair lost regulation at ss_cold and code 15
   (1.01 V in, 1.08 V supply). The pair's drains sat a PMOS diode drop below
   vdd, which left the input device 13 mV, and vwl rose to 1.069 V. Folding
   the pair into PMOS current sources and cascodes puts the drains about
   0.12 V below vdd, and the offset is about 1 mV.

Phase margin of the plain Miller loop
   The first OTA with a Miller capacitor and the pass device had 1 to 7
   degrees of phase margin at a 32 MHz crossover, because the vwl pole (2 pF
   against the bleed) lies near 1 MHz. A nulling resistor now places the
   zero near 2.6 MHz, below the crossover, and a resistor between the
   sources of the split-tail input pair sets the mid-band gain without a
   larger capacitor.

Crossover at ss_cold and code 15
   With a 12 um pass device the crossover at ss_cold and code 15 was only
   1.2 MHz, because the pass device is in triode with 70 mV across it. The
   pass device is 40 um wide, and the crossover there is 5.5 MHz.

Resistor body node
   The kit's rppd symbol ties its body to ``sub!``, which has no DC path in
   the benches. Every resistor body is tied to vss.

Slow settling after an 8-code downward step
   After the step from code 15 to code 7 the first regulator took 46 ns at
   tt and 73 ns at ss_cold to come within 2 mV, against the 45 ns after
   which the search writes. The nulling zero (2.6 MHz) did not sit on the
   vwl pole (3 to 5 MHz), so the closed loop kept a slow doublet with a
   time constant near 60 ns and a residue of 3 to 14 %. The crossover was
   raised three to four times (Miller capacitor 2.6 to 0.53 pF, nulling
   resistor 23 to 61 kOhm, smaller second-stage device), which puts the zero
   on the vwl pole.

Residual tail after the slew
   With a flat closed-loop response a 4 to 10 mV tail remained, because the
   bleed-limited slew winds up the OTA and the error decays with the nulling
   time constant. A small copy of the pass device now senses when the loop
   has shut the pass device (below about 10 uA) and turns on a sink on vwl,
   so the 15 to 7 slew takes about 5 ns. The sink is off in steady state.

Bleed current over the corners
   The MOS bleed drew 52 uA at tt instead of 30 uA, because of DIBL at
   1 um length, and its spread moved the vwl pole between corners. It is
   now a 20 kOhm rppd resistor (32 to 50 uA over the codes), which also
   tracks the nulling resistor over the resistor corner.

Phase margin at sf_cold
   A nulling resistor of 69 kOhm gave 54.95 degrees at sf_cold and code 15,
   with the crossover at 96 MHz. 61 kOhm with 0.53 pF gives 63.2 degrees.

Start-up time
   The first regulator needed 440 ns after the supply ramp at tt, with vwl
   following vdd during the ramp and the large Miller capacitor recharged
   slowly afterwards. With the smaller capacitor it settles in 91 to 221 ns
   over the corners. The overshoot during the ramp (up to 295 mV at ff_hot)
   is still there. rst_n is held for 500 ns, so no access sees it.

Regulator current
   Regulator and DAC draw 84 to 108 uA from vdd over the codes at tt, and
   7.5 uA from vref, against a 60 uA budget. The bleed sets the vwl pole
   together with the pass device, so a smaller bleed slows the 2 mV
   settling (a version with 4.5 uA less current settled in 46 ns). The
   whole macro stays within the supply-current limit.

Word-line load in the regulator benches
   The loop, step and startup benches first carried all 16 rows of cells,
   and step took over 8 minutes. The 15 deselected word lines are held at
   vss by their drivers, so only their capacitance (22.5 fF each from an ac
   analysis of one row) loads their drivers, and the benches now carry one
   whole row. Every figure at tt moved by less than 0.02 mV or 0.01 ns, and
   step runs in under 2 minutes.

Input offset under mismatch
   In the first mismatch runs the whole ladder of levels moved by -27 to
   +35 mV from sample to sample, the same at code 0 and code 15, where the
   tap is vref itself: an OTA input offset of about 30 mV one sigma. The
   offset was split by device with a transfer-function analysis from a gate
   offset source at every device, weighted with the kit's mismatch
   coefficients. The mirror M9/M10 dominated, then the folding sources and
   the tails, because the degeneration resistor RD (160 um) held the pair's
   transconductance low and so referred every current-source term up. RD
   went to 25 um, the pair to 12 um by 1 um, the tails to 9 um by 6 um, the
   folding sources to 18 um by 3 um and the mirror to 1 um by 2.5 um. The
   levels bench with 16 fixed-seed samples gave an offset of 3.81 mV one
   sigma at ss_cold and 4.14 mV at sf_cold, and at least 63.2 mV of
   headroom (``signoff sim signoff/lunwl_selftrim_levels.toml levels
   --samples 16``, schematic, final sizes). The sizes predict 3.2 mV at
   sf_cold, and this seed set draws high on the mirror. With the regulator
   and the DAC extracted, as the levels configuration runs them, the same
   bench gave 2.72 mV at ss_cold and 2.86 mV at sf_cold, and at least
   67.9 mV of headroom (2026-12-23 08:55 UTC); the extracted netlists order
   their devices differently, so the samples draw differently.

Mismatch rows at one corner only
   In the clean-clone sign-off of 2026-12-23 the levels rows ran their 16
   samples at ss_cold alone, because a row with samples runs at one corner
   unless it names its corners. Both rows now name ss_cold and sf_cold, and
   ``signoff run signoff/lunwl_selftrim_levels.toml`` ran 32 samples and
   passed (2.86 mV at sf_cold, 67.9 mV of headroom at ss_cold).

Phase margin of the enlarged OTA
   The first enlarged OTA had 51.7 degrees at tt (48.9 at its worst
   corner). The long mirror (5 um) put the o1 pole near 22 MHz, under the
   35 MHz crossover, and the wide folding sources and pair drains cost 5 to
   8 degrees more. A shorter mirror, the lower RD, and CC and RZ scaled to
   keep the zero on the vwl pole gave 61.2 to 66.8 degrees on the schematic.
   Lowering the crossover instead was tried and lost start-up time: the
   recovery from the power-up overshoot is a Miller slew driven by about
   66 mV of error at 1.08 V, whose time goes as one over the crossover, and
   start-up at fs_hot reached 627 ns.

Matched halves and the model's finger width
   Every matched device is drawn as two halves (ABBA, dummies at both
   ends), and the schematic writes the same halves. The first extracted
   layout was 15 % low in bandwidth and started in 502 ns at fs_hot,
   although LVS matched, because the kit's model gives a 4.5 um finger 18 %
   less current per um than a 9 um one. With the halves in the schematic
   and the bias devices built from the tails' own unit, start-up at fs_hot
   came to 457 ns on the schematic and 463 ns extracted.
   The first layout also lost 11 to 19 degrees to coupling, with every
   riser in one channel and f1 against f2 over 100 um (32 fF). The risers
   now sit beside their matched groups with supply tracks between the
   halves of each pair, and the regulator alone keeps at least 56.2 degrees
   extracted (sf_cold, code 15, ``signoff run signoff/wl_regulator.toml``).

Droop at each access
   Every access charges two word lines from vwl, the selected row and the
   replica row, and the replica row's wire (23 fF) is larger than a data
   row's. With both in the regulator benches the droop is 30 to 35 mV at
   every corner (step bench, schematic: 32.2 at tt, 30.1 at ss_cold, 34.7 at
   ff_hot, 32.4 at sf_cold, 34.7 at fs_hot), about 1.3 to 1.5 code steps of
   23 to 24 mV, against the 12 mV of the plan's budget. The droop lowers the
   level of the search's probes and of every later write alike, so the search
   cancels it, and the minimum writing level as the trim bench measures it,
   with the real regulator and its droop, lies inside the window at sf_cold
   and fs_hot. The decoupling was therefore kept at 2 pF. The droop does
   narrow the margin of a read at the chosen level, which the access and
   rsnm rows cover.

Settling after the search's large steps
   lunwl_ctrl waited 4 cycles after every step of four codes or more, while
   an upward step of four codes took 55 to 70 ns to come within 2 mV. The
   search makes one such upward step (7 to 11), which takes at most 39.9 ns
   (ss_cold, schematic), and lunwl_ctrl now waits 7 cycles (70 ns) after it,
   checked by the upward_settle row at every corner. The steps 3 to 7 and 11
   to 15, which the search never makes, take up to 53.5 and 86.2 ns at
   fs_hot, where the pass device is in triode with about 70 mV across it.
   After the downward step from 15 to 7 the level at the first probe's
   write, 4 cycles later, is 14.4 mV under its final value at fs_hot
   (error8_at_wait_mv), so a probe can only fail early and raise the chosen
   code, never pass falsely.

Start-up on the resistor bias
   The first stage was biased by 4 x 37 kOhm of rppd from vdd. Start-up
   took 462.7 ns at fs_hot and 573.5 ns at ff, 85 C, 1.08 V, against the
   500 ns that rst_n is held. Saved inner nodes of that start-up showed the
   cause: during the supply ramp the pass gate stays near 0.2 V, vwl follows
   vdd, and afterwards the OTA sees only the 66 mV between vdd and the code
   15 level. The degenerated pair then gives about 2 uA, and the gate crawls
   up through the 2.3 pF Miller capacitor at about 1 mV/ns. The bias current
   itself moved little (6.1 uA at tt, 5.6 uA at that crossing). These come
   from a copy of the startup deck with the inner nodes saved and from
   operating points, schematic regulator, run with ``signoff sim`` on
   2026-12-24 between 04:25 and 04:35 UTC.

Constant-gm bias and start-up hold
   The bias is now a constant-gm core (mb1, one 4.5 um by 6 um unit, against
   mn2, four, with rs of 45 um), 4.2 uA at tt, 2.6 uA at ss_cold and 5.1 uA
   at ff, 85 C, 1.08 V (schematic operating points). A start-up node st is held high by a 2 um by 2 um gate to
   vdd and a 0.5 uA pull-up while the core is dead, and ms3 pulls pbias
   down until ms2 sees nbias. While st is high, ms4 holds the pass gate at
   vdd and ms7 holds o2 low. vwl then stays low during the ramp and the gate
   slews down under the loop once the core runs, with the whole error
   available to the OTA. A first start-up device of 1 um by 0.5 um pulled
   pbias so far that the core took 200 ns to relax from its over-current
   state (ss_cold), and with ms7 left out the gate fell at once when st was
   released and the crawl came back; both were changed before the sizes
   above. The start-up bench now measures against the code 15 tap, so a
   level that never comes up fails the row: with ms2 left out it printed
   698.95 ns and a level 999 mV short (planted fault, below). The start-up
   variants were run on candidate schematic netlists with ``signoff sim``
   (2026-12-24, 04:50 to 05:20 UTC); the final figures are those of the
   clean-clone sign-off started 06:22 UTC, extracted: 274.7 ns at fs_hot and
   226.0 ns at ff, 85 C, 1.08 V.

Phase margin and settling on the extracted regulator
   With the constant-gm core the crossover no longer falls at low supply,
   and a 1 um mirror (in place of 2.5 um) moved the o1 pole above the
   crossover. On the schematic that gave 65.6 to 73.1 degrees and one-code
   settling of 6.2 to 8.6 ns over the five corners and the six crossings.
   Extracted, the same sizes lost 9 to 10 degrees at the cold corners at
   1.32 V (57.0 at sf_cold, 55.9 at ss_cold, 1.32 V, and 54.97 for the
   regulator alone), because the crossover there had risen to 57 MHz. Wire
   capacitance lumped at one node at a time on the schematic (sf_cold)
   showed where it goes: o2 (35 fF, 3.8 degrees), gate (51 fF, 3.9), nz
   (30 fF, 2.8), f2 (36 fF, 2.2), o1 (19 fF, 2.1). Three changes were tried
   on the extracted netlist with edited sizes: a larger CC with a smaller RZ
   (22 % more CC gave 8 degrees and 1.7 ns more settling, so settling at
   ff, 85 C, 1.32 V with wcs passives went to 10.9 ns), a narrower pass
   device (24 um in place of 40 um cut the crossover of the saturated,
   cold corners only: 2.5 to 5 degrees more there, 0.3 ns more settling),
   and a larger RZ (more crossover, less margin). The pass device is now
   24 um; it still regulates at code 15 at ss_cold with 70 mV of headroom.
   These variants ran as ``signoff sim`` of the loop, step and pm benches on
   candidate and edited extracted netlists (2026-12-24, 04:45 to 06:05
   UTC). In the clean-clone sign-off started 06:22 UTC, extracted, the loop
   kept at least 62.0 degrees everywhere but ff_hot, where code 0 has 59.2
   degrees, short of the regulator's own 60 degree row (signoff/pending),
   and the one-code settling was at most 9.57 ns.

Offset of the 1 um mirror
   The shorter mirror raised the offset. The levels configuration with the
   24 um pass device gave 5.05 mV one sigma at ss_cold (16 samples,
   extracted, n - 1), over the 5 mV row (levels configuration, run of 2026-12-24 05:40 UTC). The tails' mismatch reaches the
   input through RD, and the mirror's through the pair's transconductance,
   so RD was cut from 25 um to 18.8 um, CC raised from four 19.5 um units to
   four 20.6 um units and RZ cut from 28.2 um to 25.1 um to keep the
   crossover and the zero where they were. The same extracted netlist with
   these sizes gave 3.7 mV on the same dies (first 7 samples) and a
   crossover within 2 % of before. RD at half (12.5 um) gave 3.55 mV but
   cost a degree at ff_hot and 1 ns of settling. With the layout drawn again
   to these sizes the devices draw other numbers, and the levels
   configuration gave 4.43 mV at ss_cold and 4.38 mV at sf_cold
   (clean-clone sign-off started 06:22 UTC, extracted).

Bit cell and code range
-----------------------

Minimum writing level over the corners
   The tap offset (27 of 42 units) and the pull-up (1.5 um by 3 um) were
   checked against the minimum writing level W of one cell before the
   regulator existed. The bench drove the word line from a fixed level
   through the project's row driver and wrote through the write driver and
   precharge, with 20 fF bit lines, and counted a write only if the cell was
   past half the supply when the next word line rose. W was bisected to
   2 mV, both directions, on nominal devices.

   ======== ======== ===================
   Corner   W (V)    position in codes
   ======== ======== ===================
   tt       0.797    6.5
   ss_cold  0.838    7.9
   ff_hot   0.751    4.9
   sf_cold  0.895    11.0
   fs_hot   0.717    2.8
   ======== ======== ===================

   W lies inside codes 1 to 12 at every corner, with the least room at
   sf_cold (one code). Six other pull-ups were tried. A longer pull-up
   (5 um) did not write at any level up to the supply, because its gate
   load on the storage nodes (about 40 fF) slows the flip more than its
   weaker current helps. Narrow pull-ups (0.15 to 0.6 um) lowered W by
   seven codes and spread it over 10 to 11 codes, which leaves no room in
   the 11-code window, or else needs the whole ladder moved below 0.5 V. The
   offset and pull-up were kept. The pull-up to access strength ratio is
   0.13 rather than the planned 0.5, because a stronger pull-up moves W
   above the range.

   The static read SNM of the kept cell, nominal devices, at the code the
   search picks, was 258 mV at fs_hot and 326 mV at tt.

Cell outline and the array wire loads
   The array's wire loads were first taken from a cell of 2.9 um by 1.9 um,
   which the 1.5 um by 3 um pull-ups cannot fit, so every word-line and
   bit-line load was low. The outline is now taken from a placement of the
   six devices: 5.4 um along the word line (two n-diffusions of 0.5 um, two
   p-diffusions of 1.5 um and four n-well edges of 0.31 um) and 4.0 um along
   the bit line (the 3 um pull-up gate with a contact at each end). At
   0.2 fF/um the word line grew from 10 to 18.4 fF, the replica word line
   from 13 to 23 fF, each bit line from 8 to 15 fF, and the wires along the
   row drivers and the columns in spice/macro.spice in proportion. The row
   driver's pitch follows the cell, 4.0 um.

Minimum writing level too close to the top code
   With the 0.3 um access devices the trim bench measured W at 0.913 V at
   sf_cold, where code 15 is vref itself (0.990 V). Under mismatch the
   monitor row's W rose by up to 44 mV, the search clipped at code 15 and
   one sample failed every probe. The window needs W at most 0.867 V at
   sf_cold and at least 0.664 V at fs_hot, as the trim bench measures it.
   The access devices were widened at 0.18 um length, which lowers W alike
   at every corner. The column bench (benches/cellwrite.sp, run by
   ``signoff sim records/cellwrite.toml cellwrite``, 15 fF bit lines) gave:

   ============= ============= ============
   Access width  W at sf_cold  W at fs_hot
   ============= ============= ============
   0.30 um       0.902 V       0.731 V
   0.40 um       0.841 V       0.663 V
   0.42 um       (not run)     (not run)
   0.45 um       0.820 V       0.646 V
   ============= ============= ============

   The 0.30 um row was run with 8 fF bit lines. 0.42 um was chosen to centre
   W in the window, and the trim bench then gave W of 0.861 V at sf_cold
   (code 12 chosen, margin 59.8 mV, span_high 130.4 mV) and 0.684 V at
   fs_hot (code 4, margin 64.4 mV, span_low 31.5 mV), both inside the bounds
   (``signoff sim signoff/lunwl_selftrim.toml trim --corner sf_cold`` and
   ``--corner fs_hot``, schematic, 2026-12-23 05:14 UTC). The spread over
   the two corners grew from 163 to 177 mV, inside the 203 mV between the
   bounds.

Slow flip near the minimum writing level
   Near W the storage nodes cross only slightly before the word line falls
   and take several nanoseconds to reach the rails, because of the long
   pull-up's gate load. A column bench that judged the state 4.4 ns after the
   word line fell reported a failed write at fs_hot and 0.72 V that had in
   fact landed by the next access. The search judges a write by reading it
   back in a later cycle, as the benches now do.

Write trials before the level settled
   Each trim write trial ramps its supplies in 20 ns and wrote 300 ns later.
   The startup deck of fs_hot with the same 20 ns ramps and vref at 0.68 V,
   the level of a trial near W there, gave vwl 655.5 mV at 319 ns, where the
   trial takes its level, 675.9 mV at 339 ns and 682.5 mV at 379 ns, against
   682.7 mV settled: the writes ran on the tail of the start-up undershoot,
   and the level recorded for them was not the level they wrote at. With
   vref at 1.0 V the same deck was still 58 mV high at 319 ns. At sf_cold
   every level was within 1.1 mV at 319 ns. By 580 ns every case of that
   deck (0.68, 0.87 and 1.0 V at fs_hot and sf_cold) was within 0.6 mV of
   its settled level (runs of 2026-12-23 11:50 UTC, schematic blocks). The
   writes now start 580 ns after the ramp, and the trim bench prints
   trial_drift_mv, the largest move of vwl over the 60 ns before a trial's
   first write. ``signoff sim signoff/lunwl_selftrim.toml trim`` then gave,
   against the clean-clone sign-off of 2026-12-23 07:35 UTC:

   ======== ============= ============= =========== ===========
   Corner   W before (mV) W now (mV)    Margin now  Drift (mV)
                                        (mV)
   ======== ============= ============= =========== ===========
   sf_cold  862.9         863.0         57.5        0.0012
   fs_hot   681.6         685.3         62.8        0.0002
   ff_hot   718.3         720.8         61.9        0.0007
   ======== ============= ============= =========== ===========

   (runs of 2026-12-23, blocks extracted: fs_hot and ff_hot started
   12:23 UTC with the trials as they are now; sf_cold started 11:44 UTC,
   when the trials still had the 2 ns step limit described next). The
   search chose the same code at each corner. A first run of fs_hot with a 2 ns step limit in the trials
   as well stopped on too small a time step at 8.56 ns, in the supply ramp;
   the same trial ran through with the 0.5 ns limit and the KLU solver, so
   the trials keep the 0.5 ns limit.

Level DAC
---------

Solver tolerance in the step figure
   The DAC's largest step over the 16 codes (dac_steps bench, extracted)
   first came out with a smallest step of 22.99 mV at sf_cold. Newton had
   stopped with vdac up to 0.57 mV from its tap under the default reltol of
   1e-3. With reltol 1e-6 in the bench the error is at most 0.009 mV, and the
   largest step is 24.03 mV at ss_cold against at most 25 mV
   (``signoff run signoff/wl_dac.toml``).

Metal areas of the drawn string
   The kit's DRC deck found 16 metal 1 landings of the transmission gates
   and 84 metal 2 heads of the resistor contacts under their minimum areas
   (M1.d, M2.d). Both were enlarged in the script. The first string was a
   serpentine whose upper taps reached the gates through metal 3 over the
   units. It was redrawn as 42 units in one row, all carrying current the
   same way, each joined to the next by metal 2 beside it, so every tap
   leaves on the side of the gates and no metal crosses a working unit
   (2100 um2, up from 1658).

Records outside CI
------------------

Write yield under mismatch
   ``make write-yield SAMPLES=16 JOBS=6`` ran the pattern bench with
   fixed-seed mismatch at sf_cold and fs_hot (records/write_yield.toml),
   each sample through the whole search with its own mismatch, then the
   checkerboard and its inverse into all 16 rows at the chosen level, every
   row read back (2026-12-23, started 11:44 UTC, commit ecb648b's pattern
   deck, schematic regulator, DAC and row driver, about 21 minutes a
   sample with six side by side). The monitor row's minimum writing level
   lies between the levels of the lowest writing code c and c - 1, as the
   search found it (c is the chosen code less two, since no sample
   clipped); the levels in the table are the nominal ones of the trim bench
   at that corner (run of 11:44 and 12:23 UTC, extracted), while each
   sample's own ladder moves with its regulator offset. The level is vwl
   when ready rose, the droop its fall at the accesses after.

   ========= ====== ====== ======= ========= ============== ========== =========
   Corner    Sample Code   Flags   Bits off  Monitor W (mV) Level (mV) Droop (mV)
   ========= ====== ====== ======= ========= ============== ========== =========
   sf_cold   1      13     none    0         874 to 897     938.0      37.4
   sf_cold   2      13     none    0         874 to 897     944.9      37.3
   sf_cold   3      13     none    0         874 to 897     934.1      36.7
   sf_cold   4      13     none    0         874 to 897     939.1      37.3
   sf_cold   5      13     none    0         874 to 897     936.8      37.0
   sf_cold   6      13     none    0         874 to 897     937.1      36.7
   sf_cold   7      13     none    0         874 to 897     940.3      37.5
   sf_cold   8      13     none    0         874 to 897     941.1      37.5
   sf_cold   9      13     none    0         874 to 897     936.4      36.3
   sf_cold   10     14     none    0         897 to 920     964.9      38.7
   sf_cold   11     13     none    0         874 to 897     939.7      37.3
   sf_cold   12     13     none    0         874 to 897     938.1      38.1
   sf_cold   13     13     none    0         874 to 897     935.6      37.1
   sf_cold   14     13     none    0         874 to 897     938.5      36.4
   sf_cold   15     13     none    0         874 to 897     941.3      37.4
   sf_cold   16     13     none    0         874 to 897     942.9      37.4
   fs_hot    1      6      none    0         724 to 748     777.2      19.0
   fs_hot    2      5      none    0         700 to 724     760.1      20.9
   fs_hot    3      5      none    0         700 to 724     751.8      20.4
   fs_hot    4      5      none    0         700 to 724     756.1      19.6
   fs_hot    5      6      none    0         724 to 748     777.4      19.5
   fs_hot    6      6      none    0         724 to 748     775.7      19.6
   fs_hot    7      6      none    0         724 to 748     778.1      19.1
   fs_hot    8      -      -       -         -              -          -
   fs_hot    9      6      none    0         724 to 748     776.3      19.5
   fs_hot    10     6      none    0         724 to 748     779.7      18.4
   fs_hot    11     6      none    0         724 to 748     777.5      19.1
   fs_hot    12     5      none    0         700 to 724     753.3      19.7
   fs_hot    13     -      -       -         -              -          -
   fs_hot    14     6      none    0         724 to 748     778.4      19.7
   fs_hot    15     5      none    0         700 to 724     757.2      19.9
   fs_hot    16     6      none    0         724 to 748     781.9      19.4
   ========= ====== ====== ======= ========= ============== ========== =========

   The 30 samples that ran through wrote and read all 512 bits at the level that the
   search chose from the monitor row, with no flag, so the array's worst
   cell wrote in each of those dies at a level two steps above the monitor
   row's bracket. At sf_cold the search chose code 13 in 15 samples and
   code 14 in one (sample 10, level 964.9 mV), which keeps one code in hand
   below code 15 there; at fs_hot it chose code 5 or 6. The samples
   measure only that the array's worst cell lies under the chosen level;
   the bench does not bisect each cell.

   Samples 8 and 13 of fs_hot are misses of the simulator, not of the
   circuit: ngspice stopped with "timestep too small" at 1401.67 and
   1501.67 ns, 1.67 ns after a rising clock edge of the pattern phase, after
   the search had ended. Sample 8's deck run again without the 2 ns step
   limit stopped at 1851.67 ns, with and without KLU, so the step limit
   and the solver only move the point where it stops. The two decks run
   again by hand with reltol 1e-4 (the retry that the trim and rsnm searches
   make), KLU and the 2 ns limit ran through (2026-12-23 14:10 UTC, one
   thread each): both chose code 6 with no flag and wrote and read all 512
   bits, at 780.3 and 774.4 mV, droop 19.1 and 19.2 mV. So every one of the
   32 samples wrote all its bits, two of them judged from those reruns. The
   make target now runs every pattern run that stopped on the time step once
   more with reltol 1e-4 (benches/rerun.py) and marks it in the table, and
   both yield configurations list the drawn blocks' layouts, so they run
   extracted. The record above is of the resistor-biased regulator.

   ``make write-yield JOBS=6`` on the constant-gm regulator, extracted
   (circuits of commit 9395e50, started 2026-12-24 09:41 UTC, paused from
   11:02 to 12:20 UTC while the clean-clone sign-off ran, ended 14:24 UTC):
   all 32 samples wrote and read all 512 bits with no flag, at sf_cold on
   code 12 (one sample), 13 (13) or 14 (two), at fs_hot on code 5 (ten), 6
   (five) or 7 (one). sf_cold samples 7, 10 and 15 and fs_hot sample 12
   stopped on the time step (samples 7 and 10 at 1.02 and 1.00 us, in the
   search; sample 12 at 1.73 us) and ran through on the make target's own
   rerun with reltol 1e-4, so the record comes from the target alone.

   An earlier run of 12 samples with the regulator of before its layout
   split (2026-12-23 06:49 UTC), 8 at sf_cold and 4 at fs_hot, chose
   codes 12 or 13 and 5 or 6 and also wrote every bit.

Crossings of the ranges
   ``make crossings JOBS=4`` ran the regulator and DAC benches (loop, step,
   startup and levels) and one monitor-row write trial at code 15 at the
   six crossings of records/crossings.toml, which the five corners leave out
   (2026-12-23, started 08:05 UTC, schematic, final sizes). ss_cold_hv is ss
   at -40 C and 1.32 V, ff_hot_lv ff at 85 C and 1.08 V, ss_cold_lv_bcs and
   ff_hot_hv_wcs the same with bcs and wcs passives, and tt_wcs and tt_bcs
   tt with wcs and bcs passives.

   ============== ======== ======== ========= ======== ======== ======= =========
   Crossing       PM (deg) Step     Start-up  Offset   Headroom Largest Write at
                           (ns)     (ns)      (mV)     (mV)     step    code 15
                                                                (mV)
   ============== ======== ======== ========= ======== ======== ======= =========
   ss_cold_hv     62.2     7.04     175.4     0.90     309.1    24.01   yes
   ff_hot_lv      62.1     13.47    573.5     2.73     67.3     24.02   yes (a)
   ss_cold_lv_bcs 61.3     8.20     127.5     0.23     69.8     24.01   yes
   ff_hot_hv_wcs  68.4     12.27    325.6     4.23     325.8    23.52   yes (a)
   tt_wcs         68.1     10.84    269.0     1.60     198.4    23.77   yes
   tt_bcs         62.6     8.77     191.2     1.54     198.5    23.77   yes
   ============== ======== ======== ========= ======== ======== ======= =========

   (a) In that run the trial wrote at 1071.5 mV (ff_hot_lv) and 1277 mV
   (ff_hot_hv_wcs), because it wrote 300 ns after its supply ramp, before
   the start-up overshoot (63 and 323 mV) had decayed, so it did not test
   the code 15 level at those two crossings. With the writes 580 ns after
   the ramp (write trials before the level settled, above), ``make
   crossings JOBS=2`` (2026-12-23, started 12:41 UTC, schematic) gave the
   same figures in every other column and wrote at every crossing, at
   994.2 mV at ff_hot_hv_wcs, its settled level, and at 1026.0 mV at
   ff_hot_lv, still 12.4 mV above the 1013.6 mV that its start-up settles
   to, because the start-up there is the slow one below. The make target
   ends in error on that start-up row.

   Start-up at ff_hot_lv took 573.5 ns against the 500 ns of the startup
   row. The crossing's startup deck run again with the regulator's inner
   nodes saved (2026-12-23 10:55 UTC) shows why: the pass gate rises from
   0.19 V at the end of the ramp to its settled 0.72 V at about 0.9 mV/ns,
   and vwl only falls once the gate is near its level, from 400 ns on. That
   is Miller slewing: the first stage's output node stays near 0.29 V while
   the few microamperes of the resistor-biased first stage, least at
   1.08 V, charge the 2.3 pF of CC. The overshoot sink stays off, since the
   pass device still conducts. A mend needs more first-stage current at low
   supply or a smaller CC, and either moves the loop's phase margin at every
   corner; it was not tried in this work and stands in signoff/pending. Every other figure meets the row
   that the five corners hold it to. The same run on the regulator before
   its layout split gave start-up at ff_hot_lv of 567.4 ns and the same
   picture elsewhere.

   The regulator was rebuilt on a constant-gm bias (regulator, above), and
   its loop, settle and startup benches now run at the six crossings in the
   sign-off itself (signoff/lunwl_selftrim_crossings.toml, extracted) with
   the regulator's own margins. The settle deck is the step deck's first
   520 ns, with the same one-code steps at both ends of the range, and gave
   the same 9.5706 ns at ff_hot_hv_wcs as the whole step deck in the
   sign-off started 06:22 UTC, in 1.0 minute of CPU time (2026-12-24
   09:42 UTC). ``make crossings JOBS=1`` now runs the levels and
   write-trial benches alone, with the drawn blocks extracted (circuits of
   commit 9395e50, 2026-12-24, started 09:46 UTC). The loop, settle and
   startup columns below are from the clean-clone sign-off of 2026-12-24
   started 11:01 UTC (commit c387910, extracted).

   ============== ======== ======== ========= ======== ======== ======= =========
   Crossing       PM (deg) Settle   Start-up  Offset   Headroom Largest Write at
                           (ns)     (ns)      (mV)     (mV)     step    code 15
                                                                (mV)    (mV)
   ============== ======== ======== ========= ======== ======== ======= =========
   ss_cold_hv     62.0     7.34     150.9     0.06     309.9    24.01   1010.7
   ff_hot_lv      67.8     9.22     226.0     2.72     67.3     24.62   1013.1
   ss_cold_lv_bcs 63.0     7.53     215.9     -0.22    70.2     24.01   1010.4
   ff_hot_hv_wcs  68.8     9.57     145.0     1.59     328.4    23.53   992.5
   tt_wcs         69.1     9.28     186.1     0.54     199.5    23.78   1001.5
   tt_bcs         65.3     7.26     168.0     0.61     199.4    23.77   1001.1
   ============== ======== ======== ========= ======== ======== ======= =========

   Every crossing wrote the monitor row both ways at code 15, at its settled
   level, so the write trials of the earlier record that ran on a level
   still coming up (a) are gone.

Margin under mismatch
   ``make margin-yield`` runs the trim bench with 8 fixed-seed samples at
   sf_cold and 8 at fs_hot (records/margin_yield.toml, drawn blocks
   extracted), each sample's search, trials and ladder on one die (trim
   bench on one die, below), and tables the margins. ``make margin-yield
   JOBS=8`` on commit 8e0d738 (2026-12-24, started 07:39 UTC, constant-gm
   regulator, three blocks extracted, 50 minutes on 8 cores) gave every
   margin between 40 and 120 mV, with no flag and no miss:

   ========= ================== =============== ============
   Corner    Codes (samples)    W (mV)          Margin (mV)
   ========= ================== =============== ============
   sf_cold   13 (6), 14 (2)     884.6 to 908.1  46.0 to 64.4
   fs_hot    5 (2), 6 (5), 7    709.3 to 739.8  52.4 to 71.4
   ========= ================== =============== ============

   The least margins were sf_cold sample 3 (46.0 mV, code 13) and fs_hot
   sample 8 (52.4 mV, code 5). sf_cold sample 5's search stopped on the time
   step and ran through on its retry with reltol 1e-4. Every sample's 1942
   drawn values agreed between its search, trial and ladder decks. In the
   same run the largest step between codes, taken from the levels deck of
   each sample, was 25.14 and 25.48 mV in fs_hot samples 2 and 7, over the
   25 mV of the step_size row, which holds on nominal devices (24.37 mV at
   fs_hot): at vref 1.010 V the nominal step is 24.05 mV, and the string's
   and the transmission gates' mismatch adds the rest. This stands in
   signoff/pending.

Row driver
----------

Word-line rise at low levels
   The first drawn row driver (driver PMOS 3 um, NAND3 NMOS 0.9 um each, at
   a 1.9 um pitch) took 1.83 ns at ss_cold to bring the word line to 90 % of
   the code 0 level with one row of cells, and 0.61 ns at the code 7 level
   (the first probe of the search), against the 0.5 ns that the read access
   budget gives the word line. The PMOS gate sees only vwl, near its
   threshold at ss_cold, and it conducts only once the NAND stack has pulled
   wlb well under vwl. With the 4.0 um pitch of the new cell outline the
   driver PMOS became 6 um in four fingers and the NAND NMOS 1.8 um each,
   and the rise at code 7 came to 0.386 ns at ss_cold and 0.243 ns at tt,
   extracted (``signoff run signoff/row_driver.toml``, 2026-12-23). At the
   1.9 um pitch the driver fingers had been limited to 0.75 um by the pSD
   spacing to the next row. Stacked plain and mirrored, the cells meet at
   exactly the metal 1 space, so the active top must stay 0.53 um under the
   cell edge.

Planted faults
--------------

Five faults of this project are planted in a copy by ``signoff run``.
tests/faults/dead_address.patch takes the predecoder's a1 input from a0 in
spice/macro.spice, so rows whose a1 differs from a0 are never selected, and it
must fail rows_tt. It used to fail function_tt, which reran the 20-minute
pattern bench at tt after the spec check. The rows bench writes every row of
lunwl_macro alone with its own word and reads them back at code 12 from a
supply ramp, and took 4.3 CPU-minutes at tt: 256 bits without the fault and
224 with it, rows 0 and 1 of every four reading the words of rows 2 and 3
(``signoff sim rows --corner tt`` on the clean tree and on a patched copy,
with the regulator of before its constant-gm bias). tests/faults/wl_driver_open.patch
leaves out the via between the word-line driver's NMOS drain and the word line
in layout/row_driver.tcl, and it must fail LVS of the row driver.
``signoff extract signoff/row_driver.toml row_driver`` on the patched layout
reported an unmatched net with one NMOS drain. tests/faults/replica_long.patch
draws the replica column's access device with the pull-ups' 3 um length, which
slows the replica bit line and moves the model's sense delay, and it must fail
model_access. tests/faults/one_guard_step.patch makes lunwl_ctrl keep one
guard step above the lowest writing code in place of two, and it must fail
logic_bench. In a patched copy the logic bench at tt counted 2247 failures
(``signoff sim logic --corner tt``, 2026-12-24 01:37 UTC), and the same in the
clean-clone sign-off started 01:44 UTC, where all four faults were caught.
tests/faults/startup_sense_open.patch leaves ms2, the regulator's start-up
sense device, out of the schematic and the layout (a dummy takes its place),
so st stays high, the pass gate is held at vdd and vwl never comes up. It
must fail the startup row. In a patched copy the startup bench printed
698.95 ns and a level 999 mV under the tap at tt and fs_hot (``signoff sim
startup --corner tt,fs_hot``, 2026-12-24 06:07 UTC). The first choice, the
start-up device ms3 left out, was not caught: from a power-up with every node
at zero the core starts by itself (176.6 ns at tt).

Benches and run time
--------------------

Simulation rate
   The pattern bench at tt took 28.8 minutes for 1850 ns of simulated time
   with about 2,800 devices, which is about 13 s of CPU a clock cycle once
   the cost of the supply ramp is spread over the cycles (run ``signoff sim
   pattern --corner tt`` of the macro with its first regulator). At ss_cold
   the same bench took about 55 minutes. This is above the 8 s a cycle for
   which the whole array was kept in the rsnm search, so that search runs
   on a monitor slice: the monitor row whole, the other fifteen rows as
   their access devices with tied storage nodes, which takes about a third
   of the devices out. The slice gave the same code and level as the whole
   array at fs_hot (code 5, 769.6 mV, read SNM 258.2 mV, nominal devices).
   With gear integration and the present regulator, the pattern bench took
   26 minutes at tt and 34 at ss_cold, one thread each, with eight benches
   running side by side, which is about 8 s of wall time a cycle at tt
   (about 185 cycles of 10 ns, the supply ramp included); the whole
   sign-off took 49 minutes on 8 cores (run of 2026-12-22 started 22:47
   UTC).

CPU time of each bench
   The clean-clone sign-off of 2026-12-24 started 11:01 UTC (commit c387910,
   nothing else running on the 8 cores, the write-yield runs paused) gave
   the minutes below, each the time from the first to the last file of a
   one-thread run, summed over the bench's runs (``python3
   benches/record.py --minutes build/signoff/lunwl_selftrim``; the flow
   bench runs two threads). The run started 06:22 UTC (commit a9bb979) is
   given beside it.

   ========= ===== ================== ==================
   Bench     Runs  Minutes, 11:01 UTC Minutes, 06:22 UTC
   ========= ===== ================== ==================
   pattern   5     175.7              176.6
   rsnm      16    123.1              106.9
   trim      5     84.5               86.6
   model     5     17.2               20.2
   step      5     15.6               15.1
   flow      1     6.4                6.7
   startup   5     5.6                6.1
   rows      1     5.4                9.3
   standby   1     4.4                4.8
   logic     1     2.6                3.3
   loop      5     0.5                0.5
   total     50    440.9              436.0
   ========= ===== ================== ==================

   Beside them the crossings configuration ran 18 runs (settle 22.7,
   startup 19.9 and loop 3.3 minutes, against 54.0 minutes of the whole
   step deck at 06:22 UTC) and the levels configuration 32 runs (41.1
   minutes). The spec check of the macro took 59.1 minutes and the planted
   faults 5.8, and the whole ``.ci/run`` took 65.1 minutes (11:01:54 to
   12:07:01 UTC), against 71.8 minutes at 06:22 UTC and the aim of 60. Three
   changes made the difference: the crossings run the settle deck (the
   step deck's first 520 ns), the rows deck runs trapezoidal first (it had
   stopped in gear and run twice, solver of the rows bench, below), and the
   planted replica fault is caught by the model row at tt alone
   (model_access_tt) in place of five corners at two threads. The last
   runs of the spec check are still the rows bench at 11:55 UTC, behind the
   model and flow benches, because its row is the project's own and is
   scheduled after the specification's rows. Three attempts were made
   before: the trim search moved to the monitor slice with fewer write
   trials (V5), KLU with a 2 ns step limit (solver and step limit, below),
   and the idle rows of the slice merged with the five configurations
   signed off side by side (idle rows of the monitor slice merged, below).
   The pattern deck at five corners and the 16 rsnm searches (both locked)
   are what is left.

Solver of the rows bench
   The rows deck with gear, the 2 ns step limit and the default reltol
   stopped on "timestep too small" 8.3 ns into the supply ramp, in the reset
   buffer. Trapezoidal integration ran through but took 360 s at tt, and at
   reltol 5e-3 it stopped at 901 ns on vref in the copy with the dead
   address, which would have counted as a crash and not a catch. Gear at
   reltol 5e-3 with the 2 ns limit ran through both when it was tried, with
   q within 0.1 mV of the trapezoidal run at the default reltol, so it ran
   first. In the clean-clone sign-off started 06:22 UTC it stopped in both
   runs of the deck (at 901 ns on vref at tt, at 781 ns on the reset
   buffer with the dead address), and the trapezoidal rerun took the rows
   bench to 9.3 minutes, the last run of the spec check. The deck now runs
   trapezoidal at the default reltol first and gear at 5e-3 only after a
   stop on the time step, and the word is written 400 ns after the ramp in
   place of 600 ns (the level was 931.5 mV against 929.9 mV, 177 ns of
   start-up at tt). That run took 5.6 minutes at tt with 256 bits
   (``signoff sim ... rows --corner tt``, 2026-12-24 09:44 UTC, seven other
   runs beside it).

   The stop on vref is the bench's reference, not the macro. The sign-off's
   gear deck of the rows bench at tt, run again by hand (2026-12-24
   10:20 UTC), stopped at the same 900.954 ns on vref, and the same deck
   with 1 pF from vref to ground ran through in 269 s. The bench drives
   vref through 100 Ohm with nothing on the node but the string's end, a
   time constant of picoseconds that gear at a loose reltol cannot follow
   when a read kicks the string. The benches keep the bare 100 Ohm source,
   the harder case for the DAC's kickback, and the retries.

Trim bench on one die
   Under mismatch the trim bench searched on the whole IP and bisected W on
   lunwl_macro alone. The kit draws mismatch device by device in netlist
   order, so the trials were another die: at sf_cold, sample 1, the
   regulator's offset at code 15 was 2.32 mV in the search deck and 4.11 mV
   in the old trial deck, and a monitor cell's pull-down threshold 481.9
   against 518.8 mV. The margin and the spans also came from the levels
   deck, a third die (codes 0 and 15 at 628.7 and 983.1 mV there, against
   640.8 and 991.6 mV on the search's die). The trials and a short ladder
   run now use the search deck's instances in the same order, the logic
   replaced by sources through its own bridges, and every drawn device
   value (delvto of the MOS devices, the resistors' sheet spread) of the
   three decks is compared before the margin is taken: 1945 values, all
   equal, for samples 1 and 2. The margin is the search's own settled level
   less W; at tt that equals the old figure within 0.002 mV. The trials now
   integrate with gear, as the search does, and are run once more with
   reltol 1e-4 after a stop on the time step; with gear, W at tt moved by
   one bisection step, 772.23 to 769.50 mV, and the margin to 65.68 mV
   (``signoff sim trim --corner tt``, regulator of before its constant-gm
   bias). The rsnm butterfly cell stays an independent draw, because it
   stands for one of the 240 cells outside the monitor row, whose devices
   play no part in choosing the level.

Which write of a probe sets W
   vwl climbs before each access of a probe: 7.2, 10.9, 15.1 and 16.5 mV
   above the tap before the four writes at code 6 (trim search at tt,
   benches/probes.py on its waveforms). At code 5 the first write, the
   checkerboard over the saved word, flipped none of the 7 cells it had to,
   and the next two wrote everywhere, so the first write of a probe sets the
   search's threshold. After the search vwl idles only 2.6 mV above the tap,
   about 4.7 mV under a probe's first write, so the probes alone do not
   cover a user's first write after idle. The trim bench does, since its
   trials write first after 580 ns of idle, and W is measured there.

Solver and step limit
   Of the 268 s that the first 800 ns of the pattern deck took at tt (a copy
   of that run's deck, one thread, 2026-12-23 10:50 UTC), 225 s went on
   loading the devices' equations and 27 s on factoring the matrix, over
   3349 accepted time points. The default sparse solver factored in 27.0 s
   and KLU (``option klu``) in 8.8 s, with the same time points and
   iterations: 4 min 34 s against 4 min 4 s. A third of the points lay in
   the supply ramp and the wait for rst_n, where nothing moves and only the
   0.5 ns print step limited the step. With KLU and a 2 ns step limit
   (``tran 0.5n 1890n 0 2n``) the same part took 3 min 21 s and 2354
   points. reltol 2e-3 (3 min 52 s) was not taken, since it loosens every
   figure, nor trapezoidal integration (3 min 57 s), which stopped at
   fs_hot before. The whole pattern deck with KLU and the 2 ns limit took
   20.0 minutes at tt and 20.6 at ss_cold, four runs side by side (the
   ss_cold run took 62 minutes of wall time in the loaded sign-off run of
   07:35 UTC). Every figure of the pattern bench came out the same to
   0.06 %, save the level when ready rose, 0.43 mV lower at tt and 0.16 mV
   at ss_cold, and the droop, 17.36 against 17.79 mV at tt and 15.37
   against 15.53 mV at ss_cold, because the dips of vwl are sampled at the
   larger steps. A 5 ns limit gave the same time as 2 ns. The pattern deck
   and the trim and rsnm searches run this way; the trim search at fs_hot
   then took 5.8 minutes against 12.1 in the loaded run.

Idle rows of the monitor slice merged
   Of the 2,281 MOS devices of the trim search deck at tt, 480 were the
   access devices of the fifteen idle rows, one per cell. Their word lines
   stay low through the whole search, so each of them only adds its leakage
   and junction load to a bit line. The slice now keeps one access device
   per bit line and row parity, with the multiplier of the rows it stands
   for (m = 8 for the even rows, which hold 0, and m = 7 for the odd rows,
   which hold 1); every row keeps its word-line wire. The kit's mismatch
   scales with the multiplier, so a merged device carries the spread of the
   mean of its rows. The deck then has 1,865 devices. Run ``signoff sim
   signoff/lunwl_selftrim.toml trim --corner tt -j 1`` before and after the
   change, side by side (2026-12-23, 16:42 and 16:52 UTC, extracted blocks):
   the search took 5.9 minutes against 8.2, a write trial 57 s against
   68 s, and the whole bench 9.8 minutes against 13.2, with every printed
   figure the same (code 8, search level 835.17 mV, W 772.23 mV, margin
   62.945 mV). With fewer devices drawing mismatch, the devices after them
   in the netlist can draw other numbers, so the rsnm samples of a later
   run need not be the same dies as before.

Operating point of the trim write trials
   Each write trial of the trim bench starts the whole macro with its
   supplies up, and its operating point needed several minutes of gmin
   stepping (3 to 14 minutes a trial at tt). The first trim bench bisected
   over the whole range to 1 mV, needed 12 trials and ran out of its
   90 minutes at tt. Starting each trial from a stored state without an
   operating point did not work, because the kit's MOS models have internal
   gate nodes that an initial condition cannot reach, so the pass device
   started fully on. Each trial now ramps its supplies from zero in 20 ns,
   which makes the operating point trivial, and writes 580 ns later, when
   the regulator has settled (write trials before the level settled,
   above). A trial then takes about a minute. The
   bisection covers the two codes around the search result, 10 mV either
   side, to 4 mV, in six trials, and falls back to the whole range when the
   threshold lies outside.

Too small a time step in the pattern bench
   The pattern bench at fs_hot stopped at 1582 ns with "timestep too small"
   under trapezoidal integration, while tt, ss_cold, ff_hot and sf_cold had
   passed (sign-off run of 2026-12-22). With gear the same corner wrote and
   read all 512 bits (``signoff sim pattern --corner fs_hot``). The same
   failure stopped 8 of the 16 rsnm searches at fs_hot in that sign-off run,
   so the searches of the trim and rsnm benches integrate with gear as well.
   In the sign-off run of 2026-12-22 started 22:47 UTC (clean clone, 49
   minutes) the pattern bench wrote and read all 512 bits at every corner
   and all 16 rsnm searches finished.

Too small a time step in the trim search at tt
   In the clean-clone sign-off of 2026-12-23 (started 07:35 UTC), the first
   with the three blocks extracted, the trim bench's search at tt stopped at
   671.4 ns with "timestep too small", shortly after rst_n rose, and
   ``signoff sim trim --corner tt`` stopped at the same time again. The same
   deck with reltol 1e-4 ran through. The searches of the trim and rsnm
   benches are now run once more with reltol 1e-4 when the first run stops
   that way, so a run that passes keeps its figures and its CPU time, and a
   second failure still fails the bench (unit tests of the retry in
   tests/test_benches.py).

Butterfly grid past its end
   In the sign-off run of 2026-12-22 (clean clone, started 21:26 UTC, cut
   off before it finished when its machine was shut down) three rsnm samples at fs_hot stopped with "0.702106 s lies outside the
   run": the largest-square search stepped along the rotated curves from
   low to high as low + (high - low) * n / steps, and for n = steps that
   came out one rounding step above high, past the end of the curve. The
   grid now ends exactly at high, with a unit test on those two end values;
   the butterfly of one of those samples then gave 228.5 mV, and in the
   sign-off run started 22:47 UTC all 16 samples gave a figure (195.4 to
   232.4 mV).

Level margin at fs_hot
   The trim bench at fs_hot (``signoff sim trim --corner fs_hot``, first
   run) gave a margin of 36.5 mV against at least 40 mV. The search wrote at
   code 5 and chose code 7 (811 mV settled), but the write trials at code
   15, with vref trimmed, wrote only from 774 mV, which is above the level
   of code 5. The cause was the trial, not the circuit: it judged each
   cell's q at the end of its write cycle, a few nanoseconds after the word
   line fell, the same fault as in the column bench above, while the search
   judges a write by reading the row back in the next cycle. Near the
   threshold the cell finishes its flip after the word line falls. Each
   trial now follows every write with a read of the monitor row and
   takes q at the end of the read cycle, so a write that the read flips back
   still fails. With that trial the same corner gave a minimum writing level
   of 750.5 mV, between the levels of codes 4 and 5 as the search had seen,
   and a margin of 60.6 mV (``signoff sim trim --corner fs_hot``, run of
   2026-12-22 22:17 UTC, six trials). The sign-off run started 22:47 UTC
   gave the same figure at fs_hot and 46.2 mV at sf_cold, the least of the
   five corners.

Search logic, model and flow
----------------------------

Reset during a field re-run
   In the first top level rst_n went straight to the macro, where it holds
   the input latches in reset, so a write-back of the saved word during a
   reset could never reach the array. lunwl_ctrl now drives the macro's
   reset (m_rst_n), which equals rst_n except while a re-run holds probe
   data in its row and recal is still high. No register can tell a re-run
   from its state at power-up, so the deferral is gated by recal, and recal
   must be low at power-up. The pattern bench at tt gave the same figures
   with the new top level and recal tied low (512 bits, 48 cycles,
   1.4783 ns, 404.0 uA; ``signoff sim pattern --corner tt`` before and
   after, 2026-12-23 from 17:10 UTC).

Read-back path of the re-run logic
   The first lunwl_ctrl with the re-run table missed setup by 13.9 ns at
   the slow corner in the OpenROAD flow (flow bench, 2026-12-23 about
   17:40 UTC). The flow's SDC took m_dout as valid 4.0 ns after the rising
   edge and sampled at the falling edge, and from it the read-back compare,
   the table's maximum over 16 entries, the chosen code and the settle
   count all lay in one half cycle. Three changes closed it. The other
   rows' maximum is registered, since the table and the row counter stay
   put through a re-run, and is taken as a tree of four levels (the chain
   of 15 comparisons alone missed a whole cycle by 2.57 ns). Both outcomes
   of a probe are prepared from registers, so the read-back only selects
   one. The SDC carries the timing exception of the read-back: every read
   is taken a whole cycle late, at the falling edge that ends the next
   (write) cycle, and the output latches hold the word until the next
   read, so m_dout is a two-cycle path from its rising edge (slack -1.33 ns
   at the slow corner before the exception). The flow bench then gave
   0 violations, 0.371 ns of slack at the slow corner and 0.125 ns at the
   fast one (``signoff sim`` of the flow bench, 2026-12-23 18:57 UTC). A
   lockstep run of the final lunwl_ctrl against the start-up-only one,
   recal low, over 42,852 falling edges and 400 random resets gave no
   output difference.

Power of the logic
   The same flow run reports 3.09 mW for lunwl_ctrl at 100 MHz with
   OpenSTA's default switching activity, about 2.6 mA at 1.2 V, against
   404 uA for the whole macro at tt. Most of it is the clock to about 180
   registers, each on the falling edge with an inverter of its own; the
   platform's clock-gating cells are on its list of cells the flow must not
   use. The supply_current row counts the macro alone, as the logic draws
   no current in ngspice. This is not mended and stands in signoff/pending.

Time-step limit in the model's transistor read
   The model bench's transistor read first ran with the 2 ns step limit of
   the pattern deck and gave 1.4777 ns at tt against 1.4352 ns with a
   10 ps limit (wl_en alone 598 against 568 ps). A source with a corner
   every 25 ps through the checked read now holds the step there. The
   pattern bench keeps the 2 ns limit, so pattern.t_access_ns reads about
   3 % high at tt, on the safe side of the access row; it was not run again
   with a finer step.

Sense delay measured before wl_en rose
   In the model bench's sense run at ss_cold the replica bit-line ramp
   crossed half supply at 0.80 ns, while wl_en, which gates sae, rose only
   at 0.82 ns, so the fast ramp's trip delay came out above the slow one's.
   The ramp now starts 2 ns after the edge, and the bench stops if wl_en
   was not up 0.2 ns before each crossing.

Run time of the model in Icarus
   The logic bench first ran the model with a 10 ps read step and took 7.4
   minutes of vvp for the 22 search cases and 12 re-run cases, most of it
   in the three reset cases with 140 resets each. Each step looked up the
   read current four times by a linear search of the 61-point tables. The
   lookup is now a bisection, the word lines' ramp figures are taken once a
   read, and the logic bench integrates the read in 50 ps steps, which
   brought vvp to 56 s with the parameters of the model bench at tt. The
   model bench keeps its 1 ps step, and its figures at tt were the same to
   the last printed digit before and after the change (``signoff sim model
   --corner tt``, started 2026-12-24 01:19 and 01:37 UTC).

Output latches of the model at power-up
   The model's dout started at zero, so the reset test could not see an
   output latch that reset fails to clear. It now powers up unknown and is
   cleared while rst_n is low, and the logic bench counts dout and vwl with
   lunwl_ctrl's outputs after every falling edge. A scratch copy of the
   model whose reset left dout alone gave unknown outputs from the first
   clock on (vvp of one search and one re-run case, 2026-12-24 01:44 UTC).

Slow reads on the model
   Two search cases of tests/cases/ctrl_cases.txt deliver reads after the
   falling edge of their own cycle, to check that lunwl_ctrl samples a read
   at the end of the following write. The model's sense amplifiers fire
   within the high phase or not at all, so these two run on the behavioural
   array of the unit tests alone, and the logic bench prints them as
   behavioural_only.

Global density rules in the flow
   The kit's KLayout deck checks metal and active density over the whole
   die (35 to 60 % in 800 um windows), which a 188 um block without fill of
   active and poly cannot meet, and which the chip's fill settles. The flow
   runs the deck once more with densityRules=false; flow.violations counts
   routing DRC, antennas, that run and the slew, capacitance and fanout
   limits, and the density errors are printed apart as
   flow.density_violations (9 in the run of the final lunwl_ctrl).

Flow steps out of order under make check
   In the clean-clone run of 2026-12-23 started 19:03 UTC the flow bench
   stopped with "No rule to make target 2_1_floorplan.sdc", although the
   same script had routed lunwl_ctrl when run by hand. make check runs the
   five configurations under ``make -j 5 -k``, and its MAKEFLAGS (the
   jobserver and -k) reach the flow's own make through signoff and the
   bench, which is taken as the cause; the failure was not reproduced with
   the old script. flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL before the
   flow; run by hand in a fresh clone with those flags set, it routed to
   the end. That run was stopped before its planted faults had finished.

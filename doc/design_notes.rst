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

Slow flip near the minimum writing level
   Near W the storage nodes cross only slightly before the word line falls
   and take several nanoseconds to reach the rails, because of the long
   pull-up's gate load. A column bench that judged the state 4.4 ns after the
   word line fell reported a failed write at fs_hot and 0.72 V that had in
   fact landed by the next access. The search judges a write by reading it
   back in a later cycle, as the benches now do.

Analog step rejected after a logic event
   The rsnm search at fs_hot stopped on the Icarus shim's message "time
   reversal in Icarus Shim VPI" at a falling clock edge. ngspice had
   rejected a time step after the logic had taken the edge. The search
   itself finished correctly (47 cycles, code 5), but a replayed edge could
   clock the search logic twice. The co-simulation wrapper now drops a clock
   change within 100 ps of the previous one, the time precision is 10 ps so
   that reversals shorter than a tick pass silently, and the command benches
   no longer count the shim's message as a failed run.

Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause and the fix now in the design.

Cell and column
---------------

Junction areas in the wrong unit
   Early cell decks gave ``as`` and ``ad`` as ``0.051u`` instead of ``0.051p``. The huge junctions froze the
   storage nodes in transient. Junction areas are now written in square micrometres (``p``).

Write trip taken from an operating point
   With WWL on and VGND at the bias, the operating point lands on the cell's metastable point
   (Q = QB = 0.70 V) and ``.nodeset`` does not move it, so the trip looked immediate. The write trip is now
   found with a slow bit-line ramp from an ``.ic`` state, in both write directions.

Trim values lost between operating points
   Every ``op`` makes a new plot and the vectors made with ``let`` go with the old one. The half-select
   bench keeps them in ``set`` variables and does the trim as one DC sweep of a code source.

Fixed dip floors failed at the corners
   A diode stack spread from 0.80 to 1.18 V, so at ss_cold the floor lay above VDDM and there was no dip. A
   PMOS keeper against an NMOS sink kept the drop nearly constant, and the write failed at ff_hot (margin
   -27 mV). An rhigh divider onto an NMOS sink moved the wrong way, because ss pairs with wcs resistors and ff
   with bcs. The floor is now an rhigh divider onto a diode, which brings its slope against VDDM from 0.81
   down to 0.56.

Slow dip at ss_cold
   A 100 kOhm divider loaded by 16 storage nodes took about 1.5 ns, and a write of '1' failed in a 3 ns pulse
   (BLB reached only 0.94 V). The divider resistance was cut by 2.5 times.

Row half-select cliff at ss_cold
   With WAX at 0.2/2.45 one sample in 20 gave 67 mV (row sigma 60 mV). Larger pull-ups (0.3/0.6) and WAX at
   0.2/3.0 bring the row sigma to about 22 mV.

Longer offset diode lowered the floor
   Enlarging the floor's offset diode to 2/0.26 for matching lowered the floor by 45 mV, because Vt falls at
   longer L in this process. It stays at 1.0/0.13.

Bias generator
--------------

String current high and supply dependent
   Weak-inversion DIBL in the NMOS 1:4 mirror moved the string current by 12% and by 7% across supply, even
   at L of 4 to 20 um. A resistor-biased cascode and narrow, long mirror units bring it to 0.4% across supply.

Slow start-up
   About 2 pF of copy gates on the PMOS cascode bias behind its 4 MOhm resistor gave a 26 us start-up. The
   copies were made smaller.

Tap kicked on active entry
   The refill and active-tail switches kicked the PMOS reference by 7 mV, which is 20% more string current in
   weak inversion, and the tap rose 50 mV for 6 us. Those sources now hang on their own always-on bias leg.

Refill far below its design current
   A PMOS series switch passing 0.3 V had about 0.35 V of gate drive, so the refill gave 0.05 to 1.1 uA instead
   of 4 uA. NMOS switches replace it.

Copies off by 4 to 5 times
   Copies from a small diode, and a single wide tail device, missed their ratios through geometry dependence
   in weak inversion. Every copy now uses the diode's unit geometry, repeated.

VBIAS moved with supply at ff
   Gate tunnelling of the on mux switches, about 0.26 nA each into the string, moved VBIAS by 2.5% across
   supply. The mux switches are now of minimum area.

Retention phase margin 43 degrees at ff_hot
   Output-node capacitance of the shunt, the detector and the input pair lowered the OTA output pole. All
   three were made smaller.

Trim cover of 1.7 mV at fs
   rhigh's effective width is 0.42 um rather than 0.46 um, and the mirror current spreads by 0.5% over
   process. The string was recalculated.

Loop run voided at ff_hot
   A settling measure found no crossing because the dip stayed under 5 mV. The measure is now guarded.

Two shift fixes reverted
   A longer OTA load gained 1 mV of active shift and took retention phase margin to 48 degrees. A second
   shunt switched in by ``act`` cut the shift to 0 to 2 mV, but its gate still loaded the OTA output in
   retention and the phase margin fell to 42.5 degrees. Both were taken out.

Write not finished inside the write pulse
   The written cell crossed 3.8 ns after WWL rise at ss_cold nominal, against a 3.4 ns pulse (3.15 ns at
   tt), and landed only because the dip outlasts WWL by about 0.3 ns. Words written right after RET fell
   read back wrong at ss_cold and in a March C- at tt. The pulse chain hardly slows from tt to ss_cold
   while the cell's write slows by 40%, so the pulse now runs on through three more long-channel stages,
   to 9.9 ns at tt and 10.6 ns at ss_cold, and the read window ends on its own earlier tap. The
   ``write_time`` bench measures it in time.

Read window and write pulse stretched together
   The first longer pulse hung the new stages on the read window's tap node. Its gate load slowed the tap,
   so t_rp grew from 3.6 to 5.9 ns and t_wp to 14.5 ns. The extension now starts after the edge restore.

Write-time bench stuck in its operating points
   The first write-time deck trimmed the generator with the columns and the row decoder in the same
   circuit. At ss_cold every operating point fell through gmin and source stepping, and one sample took
   several minutes. The production trim and the corner point now run on the generator alone
   (``bharm/macro.py``), and the column deck starts from its initial states.

Regulator error in active mode at ss_cold
   One write-time sample at ss_cold had VBIAS 28 mV above its tap in active mode, which the guard against
   failed operating points (20 mV) took as a failure. The active-mode corner point now has its own guard of
   60 mV, and the error itself stands in the ``vgnd_trim`` rows over mismatch.

Sequencer, row decoder and readout
----------------------------------

DOUT showed the sense latch's reset state
   The output latch was transparent during the read window, so DOUT followed the sense latch's reset
   level (1) for about 1 ns before the sensed value came, and a '0' read glitched high. The access figure
   of the '1' read timed that reset level, and it timed DOUT7 alone. The output latch is now a
   master-slave register on ``rwin``, DOUT changes once, at the end of the window, and ``access_ns`` is the
   last of the eight bits.

Sequencer outputs undriven
   Yosys left the active-high-reset flops unmapped and its clean-up removed them. The RTL now writes the
   reset active low, the Liberty file is read as a library, and the flops are legalised before mapping.

Duplicated reset inverters
   ABC kept one reset inverter a flop (26 of them). A merge pass after flop mapping takes the sequencer from
   59 to 36 cells.

Parameter name clash
   An ngspice parameter named ``ln`` clashed with the built-in function. It was renamed.

Pulses too short
   The single-stage estimate underrated the delay chain, so t_wp was 1.7 ns and t_rp 2.2 ns. The chain
   devices went from L = 1.8 to 2.6 um.

RET to word-line fall too slow
   RET to WWL low took 0.54 ns, leaving 1 ns of margin to ``retd``. A stronger internal RET driver and a
   longer ``retd`` chain leave 1.6 to 2.3 ns.

Word-line load underestimated
   WAX is long (0.2/3.0), so a WWL carries about 80 fF rather than 16 minimum gates, and ``wpulse`` fell only
   0.1 ns after WWL. The WWL driver and the write pulse buffer were made larger and the ``wpulse`` tail longer.

Reset missed at time zero in Icarus
   With RET high from time zero the RTL flops stayed unknown, because the edge-triggered reset saw no edge.
   The logic bench raises RET at 1 ns.

Logic bench passed a mutant
   A mutant that ignored ``ready`` passed, because a write was requested in the blocked cycle. A blocked read
   was added.

Clock-gate race in zero-delay simulation
   An enable built from ``ready`` changed in the same time step as the gate's latch closed. The enable is now
   WE alone, since loading the data register in the blocked cycle does no harm.

Whole macro
-----------

Trim search by operating points of the whole macro
   The first pattern benches searched the trim code with eight operating points of the whole macro. Every
   cell landed on its metastable point (Q = QB = 0.81 V) in spite of its ``.nodeset``, the crowbar current
   pulled VBIAS to 0.46 V at every code, and each point took about a minute. The whole-macro benches now run
   through ``bharm/macro.py``, which sweeps the codes on the generator with its array load in retention at
   27 C and 1.20 V, as production does, and then runs the macro deck from power-up with that code.

Time step too small (cause found, mitigated only)
   Whole-macro runs stop with 'Timestep too small ... trouble with node "iref"'. The node is a victim:
   it is only the first node without a voltage source in the deck's order, and moving the IREF lines
   made the message name ``clk`` instead. With ``set ngdebug`` ngspice reports the node as NaN, and
   after the stop every PSP instance shows NaN. Trapping the first invalid floating-point operation
   under gdb put the first NaN in a ``sqrt`` of a slightly negative number inside the PSP model's
   junction leakage term, evaluated at an absurd voltage. Logging the solution at every Newton
   iteration showed how it gets there. At ss_cold, 552.67 ns into the supply ramp, all 256 cells
   regenerate together at VDDM near 0.59 V, an 8.88 ns step diverges (cell nodes at 3.56 V after two
   iterations, then bit lines and latches at tens of volts), and ngspice retries the shorter step from
   the diverged solution rather than the last accepted one. The PSP model has no voltage limiting, so
   the retries reach 1e90 V and then NaN, down to the minimum step. The stops in write windows, about
   4.4 ns after a CLK rise, follow the same chain from a write-access device.

   Nothing at IREF helps (a 1 pF or 1 GOhm load, an ideal resistor for the mirror's rhigh, a separate
   supply for the source), nor do ``rshunt``, ``gmin``, ``abstol``, ``trtol=1``, ``reltol=5e-4``,
   trapezoidal integration or a 5 ns step limit (that full run stopped at 8.64 us in a write window).
   ``reltol=2e-4`` with Gear ran the whole ss_cold checkerboard to its end with 0 errors in 3,669 CPU s
   and 18,362 time points, and its first 1.2 us agree with a ``reltol=1e-4`` run within 21 mV on a 4 nA
   node and 0.05 mV at the end. It costs about 1.7 times the default, and ten pattern runs at that cost
   do not fit in CI's 120 minutes beside the rest, so the decks keep the default tolerance and a run
   that stops stays in ``signoff/pending``. The stop is deterministic for a given deck and corner. A
   cure needs ngspice to restart a failed step from the last accepted solution, or voltage limiting in
   the model.

   Breakpoint grids, tried next (a PWL source on a node of its own, so the macro does not see it; each
   breakpoint cuts the step to a tenth of the spacing):

   - 1 ns through the supply ramp and 0.5 ns through every write window (1 to 8 ns after CLK rise),
     ``signoff sim`` with this deck on a loaded machine: the ss_cold checkerboard ran past its ramp stop
     (0.48 us) and through the write pass to 10.74 us; the fs_hot checkerboard from 8.57 to 10.99 us; the
     ss_cold address run from 8.25 to 9.95 us. All three then stopped in read cycles or in cycles of the
     clocked retention, which the grid did not cover, after 14,830 to 16,149 time points (2,887 to 3,462 s
     of CPU). A grid over every cycle would cost more again, and CI cannot carry it for every pattern run.
   - 1 ns through the supply ramp only: adopted in every whole-macro deck, since the cold runs stopped in
     the ramp (checkerboard, RET during a write, retention and access at ss_cold and sf_cold, at 0.40 to
     0.56 us) and it costs about 1,000 breakpoints. In the CI run of that commit every run got past the
     ramp: access now reaches its end at sf_cold (4.95 ns, 0 errors) and retention at every corner (0
     errors), but every checkerboard and address run, the ss_cold RET-during-write run and the tt march
     stop in active cycles (8.25 to 10.87 us). The tt checkerboard, which had run to its end before, now
     stops in its write pass at 9.01 us, and the tt power run reads 12 wrong bits where an earlier deck read 4: a
     change that the macro cannot see moved both, so whether a run ends turns on the step sequence.

   Sine step caps, tried next (a behavioural source on a node of its own, driving only a 1 pF dummy; a sine
   of frequency f holds ngspice's steps near 1/(7f) without breakpoints):

   - 200 MHz through the supply ramp, ``ngspice`` on the schematic decks of the CI run of e382b61 cut to
     1.3 us: the first 1.3 us of eight runs that had stopped in the ramp before the grid (access,
     checkerboard, retention and RET during a write, at ss_cold and sf_cold) all ran through, in 2,051 to
     2,056 time points and 213 to 231 CPU s each. With the 1 ns grid the first 1 us of the tt access run
     (the same deck, cut to 1 us) took 4,423 points and 335 CPU s, half of that whole run. Adopted in place
     of the ramp grid.
   - 400 MHz scaled by CLK, so that no step exceeds 0.42 ns while the clock is high, with the ramp cap, on
     the decks of the CI run of e382b61: the ss_cold address run stopped at 8.003 us, 3.4 ns after RET fell
     and before its first access (8.25 us without the cap), and the sf_cold address run at 8.610 us, 9.7 ns
     after a CLK rise and inside the capped window (8.89 us without). The four other runs of that batch were
     ended by hand. Newton fails there with every step under 0.42 ns, so step length alone does not decide
     it. Not adopted for the pattern runs; the short runs carry it (see the power run below).

   Current clamps, tried next: a behavioural current source from every node of the macro (the 2,042 nodes
   that ngspice lists outside the devices' internal nodes) to one of two ammeter rails, zero from -0.4 V to
   VDD + 0.4 V and 1 S beyond, so that an iterate that runs off gets pulled back. ``ngspice`` on the
   schematic decks of the CI run of 8ff901e: in the three runs that ended, the clamps carried no current
   at any accepted point, and the runs still stopped, the ss_cold address run at 8.61 us (8.09 without), the ss_cold checkerboard at 8.33
   us (8.17) and the fs_hot checkerboard at 8.57 us (8.73). The other four runs of that batch were ended by
   hand. A clamp acts only from the iteration after the one that overshoots, and the devices' internal
   nodes are not reachable from the netlist, so it is no limiting. Not adopted. (A first batch was void:
   ngspice puts a brace expression into a B-source without brackets, so ``v(n)-{vdd+0.4}`` read as
   ``v(n)-vdd+0.4``, and the clamps conducted from 0.68 V.)

Readout bench stopped on its last step
   The readout bench stopped with 'Timestep too small' at its end time at sf_cold and fs_hot in CI, and
   moving the end from 40 to 41 ns had only moved the corners where it struck. Near the end the step runs
   at its 10 ps limit, and the time, summed over some 4,000 steps, reaches an end that lies on the 10 ps
   grid a few ulps short. ngspice then takes a sliver step of about 1e-23 s, which does not converge (the
   capacitor currents over so short a step are rounding noise), and cuts it until it gives up; the last
   accepted point prints as the end time itself. Of seven ends on the grid from 40.1 to 46 ns, each failed at one
   to three of the five corners, clean or with the planted readout fault. An end half a step off the grid
   (41.005 ns) leaves a 5 ps last step and ran at all five corners, clean and with the fault.

Trim bench voided three mismatch samples
   The trim bench takes a point whose VBIAS lies more than 20 mV from its string tap as a failed
   operating point. Over mismatch, 3 of the 30 samples of vgnd_trimmed_mismatch gave no value: in active
   mode at code 0 VBIAS stood 21 to 28 mV off its tap, which is the regulator's own error against the
   refill current, as the write-time bench had already found. Active points now fail only past 60 mV,
   as in ``bharm/macro.py``; retention points keep 20 mV. With that, ``signoff sim`` of the row at tt
   gave 4.6 to 20.7 mV over all 30 samples (limit 25 mV).

Four read errors in the power run
   The power run at tt read 0x00 from a word written with 0x5A (row 9, written after a read of row 6). The
   same cycles with a 2 ns step limit and reltol = 1e-4 read the word correctly. A write whose cell is left
   near its metastable point at WWL fall resolves either way with the step control, so this was the
   marginal write above rather than the step limit. The power and retention runs now gate their own read
   errors in rows of their own, so a power or current figure counts only with right data.

Words lost in the tt checkerboard after the write-timing change (cause found, open)
   With the longer write pulse and the output register, the tt checkerboard reads 0x00 from words 18
   and 30 (word 0 of rows 9 and 15), both written 0xFF; the other 30 words are right. A trace of the same
   deck (``signoff sim`` at tt, all cell nodes saved) shows the cells keep their data to the end: the row 9
   and row 15 cells flip once, when they are written, and never again. The read goes wrong in the sense
   latches. In the read of word 18, RBL of column 0 stays at 1.21 to 1.24 V, as a '1' read should, and no
   input moves, yet within one 362 ps time step at 3.3 to 3.7 ns after CLK rise the latches flip (SOUT of
   column 0, the one traced, from 1.20 to 0.53 V and then 0; all eight DOUT bits read 0), and VDDP draws
   0.9 mA in that step. Word 30 shows the
   same in one 288 ps step. The read of word 14, with the same history and steps of the same size (370 and
   304 ps), keeps its latches. The latch's reset state is held only by the long keeper XMNL2, so a Newton
   solve over a long step can land the pair in its other stable state. Nothing that was traced drives it
   there (RBL, RWIN, the row lines and VDDP hold still before the step); the latch's inner nodes were not
   saved, so a slow physical creep is not ruled out by this trace. This is the same numerical weakness as the time-step stops above, met in a latch rather than
   a cell, and it is not yet mended: a stiffer keeper changes the sense trip and the read-path rows, and
   a finer step in every read window costs what the grid above costs. function_typ and
   checkerboard_errors stand in ``signoff/pending`` until one of them is built and run.

   The same flip came back in a short run, with every node saved. The tt retention run with a 250 ns supply
   ramp and without the CLK-high step cap (``signoff sim`` at tt, then ``ngspice`` on its deck to 8.2 us
   with ``save all``) wrote 0x96 into address 0, and the cells held it. It then read 0x00. In the read,
   RBL of the '1' columns stood at 1.218 V. Their enable PMOS was on and their input PMOS was off, with its
   gate above its source. Within one accepted 337 ps step (8123.95 to 8124.29 ns), the latches of exactly
   those four columns went from latch = 1.20 V, latchb = 0 to latch = 0.06 V, latchb = 0.97 V. In that
   step a node of the row decoder's window timing fell from 1.20 to 0.64 V. Nothing drives the latch in
   that step. The latch inner nodes are now saved, so a slow creep is ruled out. ngspice starts each
   Newton solve of the PSP devices from its last solution, accepted or not (the OSDI load reads the
   previous iterate and has no predictor). A retried step therefore starts from the rejected attempt's
   solution, and a bistable with a keeper this weak can converge into its other state. That rejected
   attempt was not seen in this trace, since only accepted points are written. The retention run now
   carries the CLK-high step cap, as the other short runs do.

Twelve read errors in the power run (cause found; the short runs carry a step cap)
   In the CI run of e382b61 the tt power run read 0x00 from the three words written with 0xA5 at the odd
   addresses 3, 13 and 23, in the first 400 ns after RET fell; the 0x5A words and address 1 read right.
   The same deck with a 400 MHz step cap while CLK is high (the second sine cap above) read all 64 bits
   right, and its trace of the write of address 3 (row 1, word 1, columns 1 and 15, ``ngspice`` on the deck
   of that CI run) has Q and QB crossing 2.8 ns after WWL rises and 3.5 ns before it falls, with VGND at
   354 mV and BLB down to 0.956 V. The write has margin. The wrong words come from the step sequence, as
   with the checkerboard's latches: a failed Newton solve that restarts from a diverged iterate can
   converge into the other state of a bistable, a cell or a latch, without ending the run. The rows gate
   their own errors, so such a run counts as a miss, never as a figure. The short whole-macro runs (access,
   power, RET during a write) now carry that cap; with it, ``signoff sim`` gave 0 wrong bits in the power
   run (98.4 uW) and all five RET-during-write corners ran to their ends with 0 errors, where ss_cold and
   sf_cold had stopped. The pattern runs do not carry it: it adds about 120 time points a cycle, and it
   did not keep the address runs from stopping (the second sine cap above).

Power-up state check
   ``meas ... find v(q,qb)`` is refused for saved vectors. The check now measures Q and QB apart.

Reads at ss_cold
   The access run at ss_cold read 16 wrong bits over its four reads and lost 2 DOUT bits in the 2 us with
   the clock stopped high, while its access time came out at 3.05 ns. The reads were right: the '1' writes
   had not landed (see the write pulse above). The ``read_path`` bench now holds the '0' read against the
   window end and the '1' read against 15 leaking cells over mismatch.

Rows still unmet
----------------

Each binding row that is not met stands in ``signoff/pending``. These are the attempts on each, with what
was changed and the figure it gave; the entries above give the detail.

.. list-table:: Attempts on the rows still unmet
   :header-rows: 1

   * - Rows
     - Attempt
     - Figure
   * - checkerboard_errors, function_typ, address_errors, march_typ and their power-up state rows
       ('Timestep too small')
     - 1. ``reltol=1e-4`` with Gear, then ``reltol=2e-4``
     - ss_cold, ff_hot and sf_cold checkerboards to their ends, 0 errors, at 2 times the CPU; the tt march
       still stopped at 8.80 us. ``reltol=2e-4``: the ss_cold checkerboard to its end at 1.7 times. Ten
       pattern runs at that cost do not fit in CI.
   * -
     - 2. Breakpoint grids: 1 ns through the ramp and 0.5 ns through every write window; then the ramp only
     - The first moved the stops into read and clocked-retention cycles (9.95 to 10.99 us) at 1.5 times
       the CPU. The second (CI run of e382b61) carried every run past the ramp; every pattern run still
       stopped, at 8.25 to 10.87 us.
   * -
     - 3. Sine step caps: 400 MHz while CLK is high, and 200 MHz through the ramp
     - With every step under 0.42 ns while CLK is high the ss_cold and sf_cold address runs still
       stopped, at 8.003 and 8.610 us. With the ramp cap in place of the grid (clean-clone CI run of
       b2e91db), the ff_hot checkerboard runs to its end with 0 errors; the other pattern runs stop at
       8.09 to 10.50 us.
   * -
     - 4. Current clamps from every node to two rails, zero inside -0.4 V to VDD + 0.4 V
     - No clamp current at any accepted point; the ss_cold address run stopped at 8.61 us, the ss_cold
       and fs_hot checkerboards at 8.33 and 8.57 us.

The cause is the same for all: ngspice restarts a failed Newton solve from the diverged iterate, and the
PSP models have no voltage limiting, so a run either stops or, more rarely, lands a cell or a latch in its
other state without stopping. Whether a given run ends turns on the step sequence, not on the circuit. A
cure that CI can carry needs a restart from the last accepted point in the simulator, or limiting in the
model; both lie outside this design.

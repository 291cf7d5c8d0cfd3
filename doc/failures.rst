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

Time step too small, and bistables landing in their other state (cause in the simulator)
   Cause. Whole-macro runs stop with 'Timestep too small' (ngspice names ``iref``, ``ret`` or ``clk``,
   which are only victims), or, more rarely, end with a cell or a sense latch in its other state. After
   every Newton solve ngspice 45 predicts the built-in devices' next voltages from accepted states, but the
   OSDI load, which evaluates every SG13G2 MOS, starts its Newton solve from the previous iterate. A
   retried step therefore starts from the rejected attempt's solution, diverged or with a bistable in its
   other state, and the PSP model has no voltage limiting, so the retries run off to NaN (traced under gdb
   to a ``sqrt`` of a negative number in the junction leakage) down to the minimum step. A build of
   ngspice 45 that restores the last accepted solution before each retried step
   (``shared/tools/ngspice-restore``, a diagnostic outside the project) runs the same decks to their ends
   with right data. Which run stops turns on the step sequence, so any change that the macro cannot see
   (a dummy node, a window) moves the stops between runs.

   Fix. The decks cap the step where the circuit switches, with sines on a dummy node that the macro does
   not see: 200 MHz through the 250 ns supply ramp in every run; in the short runs (access, power,
   retention, RET during a write) 400 MHz scaled by CLK; in the pattern runs (checkerboard, address,
   march) a sine inside PWL windows with 1 ns ramps, over the first 13 ns of each access cycle and 2 ns
   before to 30 ns after each RET edge, with a 50 ns step limit outside them. A run that still stops is
   run again with ngspice-restore to tell a simulator stop from a circuit fault; its rows stay in
   ``signoff/pending`` with a reason that starts with 'tool:', and a run of the same deck with the other
   window frequency (``make standin``) stands in for it outside CI. A stopped run is never a figure.

   .. list-table:: Attempts (schematic, one thread, ``signoff sim`` unless said)
      :header-rows: 1
      :widths: 4 36 60

      * - No.
        - Change
        - Result
      * - 1
        - ``reltol=1e-4``, then ``2e-4``, with Gear
        - ss_cold, ff_hot and sf_cold checkerboards ended with 0 errors at 1.7 to 2 times the CPU; a tt
          march still stopped at 8.80 us.
      * - 2
        - PWL breakpoint grids: 1 ns through the ramp and 0.5 ns through every write window, then the
          ramp alone
        - The stops moved into read and clocked-retention cycles; with the ramp grid every pattern run
          still stopped, at 8.25 to 10.87 us (CI run of e382b61).
      * - 3
        - 200 MHz sine through the ramp in place of the grid; 400 MHz scaled by CLK in the short runs
        - Every run passed the ramp; the short runs ended with 0 errors (CI run of 8b86ab0); the pattern
          runs without the CLK cap stopped at 8.09 to 10.50 us, except the ff_hot checkerboard.
      * - 4
        - Current clamps from every node, zero inside -0.4 V to VDD + 0.4 V
        - No clamp current at any accepted point, and the runs still stopped. Not adopted.
      * - 5
        - Review, decks of 1ab11a9: the short runs' recipe in the pattern runs, CLK-high sine at 400 MHz
          and at 800 MHz, with RET-edge windows
        - 400 MHz: 9 of 11 ended (ss_cold checkerboard stopped at 9.168 us, fs_hot address at 8.121 us);
          800 MHz: 10 of 11 ended (ss_cold address stopped at 10.78 us), at 14% more CPU.
          ngspice-restore ended both 400 MHz stops with 0 errors.
      * - 6
        - Extracted wire loads (W6); pattern runs with the 800 MHz sine in windows over the first 13 ns of
          each access cycle and each RET edge, 50 ns step limit, 1 us clocked retention
        - Ended with 0 errors and every cell in its power-up state: checkerboard tt (2,669 CPU s, 24,478
          points) and ss_cold (2,731 s), address tt (3,142 s, 27,479 points) and fs_hot (3,079 s), march
          tt (3,228 s, 28,677 points), against 2,949, 2,839, 3,731, 3,587 and 3,517 s for the cap over the
          whole high phase at review. The sf_cold address run stopped at 8.763 us in its write pass. The
          ss_cold and ff_hot address runs ran into the 85-minute wall-clock limit on the loaded machine;
          the other three checkerboards were not run. The tt power run (short runs' recipe, deck unchanged)
          stopped at 8.162 us, 2 ns after the CLK rise of its first read; ss_cold and ff_hot ended.
      * - 7
        - 400 MHz in the same windows; 4 clock cycles in the address run's clocked retention
        - Checkerboard: tt, ss_cold, ff_hot and fs_hot ended with 0 errors and every cell in its power-up
          state (2,524 to 2,644 CPU s); sf_cold stopped at 11.584 us in its read pass. Address: sf_cold and
          fs_hot ended with 0 errors (2,532 and 2,649 s); tt, ss_cold and ff_hot stopped at 10.545, 10.664
          and 10.782 us in the read pass. The 400 MHz sine saved under 1% of CPU against 800 MHz (tt
          checkerboard 2,644 against 2,669 s): the events, not the cap, set the steps. The tt march ended with 0 errors in
          the CI run of b54c253 (24,042 points). Kept; the 800 MHz windows are the stand-in recipe
          (``make standin``).
      * - 8
        - With the select drivers (commit c603c04): trtol=14, abstol=1e-10 and vntol=1e-5 in the pattern
          runs, to cut their cost (Cost of the long runs, below)
        - 7 of 11 stopped in their first writes, at 8.002 to 9.008 us. Not adopted.
      * - 9
        - The recipe of attempt 7 with the select drivers and ngspice's tolerances (commit c4610a6, its
          clean-clone CI run)
        - All five checkerboards, four address runs and the tt march ended with 0 errors and every cell
          in its power-up state (19,446 to 24,759 points); the sf_cold address run stopped at 9.661 us,
          in its read pass. ngspice-restore ran that deck to its end with 0 errors; the same deck with the
          windows' cap at 800 MHz ends on the installed ngspice with 0 errors (the stand-in), with 600 MHz
          it stopped at 9.985 us.
          The tt power run stops at 8.322 us at a 50 and a 10 ns step limit alike; ngspice-restore ended
          it with 0 errors (124.2 uW) and the 800 MHz CLK-high cap ends it on the installed ngspice
          (124.43 uW).
      * - 10
        - The trapezoidal rule in the pattern runs (commit 48a3281), to cut their cost (Cost of the long
          runs, below)
        - 4 of the 12 runs stopped within their first 12 access cycles (address ss_cold at 8.208 us,
          sf_cold 8.407, checkerboard sf_cold 8.527, march tt 8.322); the other eight were ended then.
          Not adopted.
      * - 11
        - The trapezoidal rule damped with xmu=0.4 (commit a813c4e)
        - 5 of the 12 runs stopped (address ff_hot at 9.704 us, ss_cold 10.465; checkerboard sf_cold
          10.622, ss_cold 11.065, ff_hot 11.585), and the fs_hot checkerboard ended with 8 wrong bits, where
          the same deck under Gear reads none (the wrong word was not traced; the run keeps no waveforms);
          the address sf_cold run and the march were ended after 49 minutes without an end. Not adopted: every whole-macro
          run keeps Gear.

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

Words lost in the tt checkerboard and wrong words in the power run (the simulator, as above)
   The tt checkerboard read 0x00 from two words written 0xFF, and the tt power run 0x00 from one word
   written 0x5A and, in a later deck, from three words written 0xA5. Traces with every node saved showed the cells holding their data and the sense latches
   (or the written cells) flipping inside one accepted step while nothing drove them: RBL of a '1' read
   stood at 1.218 V with the input PMOS off, and four latches went to their other state within 337 ps.
   That is a retried step starting from a rejected solution with a bistable in its other state, the cause
   above; with the CLK-high step cap the power run read 0 wrong bits (98.4 uW) and a write trace showed
   3.5 ns of slack. Every whole-macro run gates its own read errors in a row of its own, so a run that
   lands a bistable wrongly counts as a miss, never as a figure.

Selects too slow on the extracted wire loads
   With every wire load at its extracted figure, the sequencer's own gates drove wsel (sg13g2_xor2_1, 257
   fF) and bsel (sg13g2_or2_1, 97 fF): CLK rise to bsel went from 0.63 to 4.41 ns at ss_cold, after WWL
   rises at 2.80 ns (``rowdec``, schematic, commit be10fab). The ``rowdec`` bench saw it as 2 sequencer
   errors at every corner, its samples of wsel1 and bsel1 1.075 ns after CLK, but that count gated no row,
   so the CI run of b54c253 printed it and passed. Fix: one sg13g2_buf_8 on each select (0.98 ns at
   ss_cold, 0.44 ns at ff_hot), the samples of that cycle moved to 2.575 ns after CLK, before RET rises,
   and two rows on ``rowdec`` at every corner: sequencer_outputs (the error count, at most 0) and
   select_delay (at most 1.2 ns, the delay with which ``write_time`` now drives its selects). A break-it
   review showed that a first row, bsel at least 1 ns ahead of WWL, rested on a false time constant:
   VGND takes 1.7 ns to rise through the switch at ss_cold (``doc/design_review.rst``, S1 to S3).

Ripple budget short with the extracted VGND lines (cause found, open)
   Each written column's VGND line now carries 90 fF of wiring, and a write pulls VBIAS down 32 to 48 mV
   (power run and a break-it review, schematic), where the plan budgeted under 9 mV; back-to-back writes
   stack it, and leaving retention overshoots it by 37 to 97 mV. The 40 mV allowance of ``write_time``
   does not cover it (``doc/design_review.rst``, V1 to V4). Fix, not built yet: an allowance from
   back-to-back writes or a stronger refill or reservoir, and a tap that does not see the retention switch
   (``signoff/pending``, ripple_budget).

Cost of the long runs
   With every run ending or standing in, the CI run of b54c253 took 6,479 s on 8 cores, over its 100
   minutes: the eleven pattern runs cost about 2,600 CPU s each (3,200 the march), and no cap frequency
   helped (400 MHz saved under 1% against 800 MHz), because the circuit's own edges, not the caps, hold
   the step down through most of each 40 ns cycle. Tried: looser truncation-error and convergence
   tolerances in the pattern runs only, checked against the same decks at ngspice's defaults over the
   power-up and the first 15 writes (8.7 us, one thread, schematic, commit b54c253 decks):

   .. list-table::
      :header-rows: 1

      * - Options (with ``method=gear``)
        - Deck
        - CPU s
        - Time points
        - Against the default run
      * - ngspice defaults (trtol 7, reltol 1e-3, abstol 1 pA, vntol 1 uV)
        - tt checkerboard
        - 763
        - 6,168
        - the reference
      * - trtol=10
        - tt checkerboard
        - 635
        - 5,196
        - not compared
      * - trtol=14
        - tt checkerboard
        - 634
        - 4,548
        - Q crossings within 48 ps, lowest VBIAS a cycle within 0.6 mV, VDDM charge a cycle within 2%
      * - reltol=2e-3
        - tt checkerboard
        - 624
        - 4,546
        - crossings within 58 ps, VBIAS within 0.4 mV
      * - abstol=1e-10 vntol=1e-5
        - tt checkerboard
        - 698
        - 6,179
        - fewer Newton iterations, same points
      * - trtol=14 abstol=1e-10 vntol=1e-5 (tried on all eleven)
        - tt checkerboard
        - 582
        - 4,554
        - crossings within 51 ps, VBIAS within 0.4 mV, charge within 2%
      * - the same
        - ss_cold address
        - 561 (690 at the defaults)
        - 4,305 (5,710)
        - run for its cost
      * - trtol=18 abstol=1e-10 vntol=1e-5
        - tt checkerboard
        - 528
        - 3,857
        - crossings within 53 ps, but one cycle's charge 25% off: refused
      * - trtol=14 reltol=1.5e-3 abstol=1e-10 vntol=1e-5
        - tt checkerboard
        - 498
        - 3,685
        - crossings within 103 ps, VBIAS within 3.3 mV: refused
      * - trtol=14 reltol=2e-3
        - tt checkerboard
        - 478
        - 3,377
        - crossings within 276 ps, VBIAS within 3.3 mV: refused
      * - trtol=25
        - tt checkerboard
        - 524
        - 3,444
        - crossings within 235 ps and a false fall on DOUT7 during the writes: refused

   The eleven pattern decks of commit c603c04 built with trtol=14, abstol=1e-10 and vntol=1e-5 were run
   with ``signoff sim``, one thread each: 7 of them stopped with 'Timestep too small' in their first
   writes (checkerboard sf_cold at 8.002 us, ss_cold 8.848, tt 8.887; address sf_cold 8.607, tt 8.887,
   ss_cold 9.008; march tt 8.565 us), where at ngspice's tolerances 4 of 11 had stopped, all in their read
   passes. Larger steps give the Newton solve larger moves to make, and each failed solve restarts from the
   rejected iterate (Time step too small, above). The pattern runs keep ngspice's tolerances; the cut is
   not taken. What stays: the retention, power and RET-during-write runs take a 50 ns step limit through
   the power-up and the retentions with the clock stopped (was 10 ns), checked against the tt retention
   run at 10 ns (the same current and ratio to the printed digits, settling 0.6248 against 0.6225 us; 264
   against 349 CPU s). The access run keeps 10 ns: at 50 ns its sf_cold run stopped at 8.323 us, where at
   10 ns it ended (5.416 ns, 0 errors); the tt access time was 5.16311 ns at both.
   The clean-clone CI run of c4610a6, with these, took 6,430 s (107 minutes): still over the 100 minutes,
   with the tt march ending 106.5 minutes in. Open: the pattern runs' cost per cycle.

   Where the steps go (the tt checkerboard deck of c4610a6 cut at 8.6 us, schematic, plain ngspice, one
   thread): 4,248 accepted and
   1,283 rejected time points, 22,996 Newton iterations, 80% of the time in the device load. The supply
   ramp takes 515 points and the rest of the power-up 382; each 40 ns access cycle about 223, of them 47
   in the 2 ns after CLK rise, 44 after CLK fall, 17 at the input change, 32 at the window edges and 65
   inside the window. A window made by a PWL function inside the cap's behavioural source, which sets no
   breakpoints, saved nothing under Gear (23,154 iterations); the inputs made the same way took 14% fewer
   points up to 8.237 us, where the run stopped.

   The trapezoidal rule takes longer steps where the circuit's edges hold the step down (error constant
   1/12 against Gear's 2/9). Checked against the same decks at reltol=1e-4 under Gear (schematic, one
   thread):

   .. list-table::
      :header-rows: 1

      * - Run (to 8.6 us, checkerboard tt; to 8.8 us, march tt)
        - Newton iterations
        - Worst cell crossing
        - Worst DOUT crossing
        - VBIAS, charge a cycle
      * - checkerboard, Gear, ngspice defaults
        - 22,996
        - 31 ps
        - no read yet
        - 2.3 mV, 0.5% (VDDM), 1.3% (VDDP)
      * - checkerboard, trapezoidal rule
        - 16,244
        - 78 ps
        - no read yet
        - 4.1 mV, 1.1%, 1.8%; cell and RET nodes ring by up to 25 mV from step to step
      * - march, Gear, ngspice defaults
        - 28,933
        - 38 ps
        - 23 ps
        - 2.6 mV, 0.9%, 1.3%
      * - march, trapezoidal rule damped (xmu=0.4)
        - 20,368
        - 120 ps
        - 0.43 ns early
        - 1.9 mV, 2.6%, 4.2%
      * - march, trapezoidal rule (xmu=0.5)
        - 11,113 up to its stop
        - stopped at 8.322 us
        -
        -

   On all twelve pattern decks both stopped more often than Gear (attempts 10 and 11 of Time step too
   small), and the damped rule read wrong data in the fs_hot checkerboard: not taken. What stays for the
   CI's time: the macro's runs take a lower scheduling priority than the march (Makefile), which had ended
   last; and the RET-during-write run presets the other word of each row from power-up instead of writing
   it in a cycle of its own, 10 cycles in place of 13 (all five corners ended with 0 errors in 451 to
   495 CPU s, ``signoff sim``, schematic, commit 93c1bb5, where the 13-cycle deck took 554 to 617 s).

   The clean-clone CI run of 28287ac (the decks of c4610a6 but for that of RET during a write, the
   macro's runs at nice 5) took 6,593 s, longer than c4610a6's 6,430 s. Every run ended or stopped at the
   same point as in c4610a6, with the same time points. The march, on a core of its own, ended at 3,404 s,
   but the pattern runs took 2,784 to 3,279 CPU s each (``bharm/macro.py`` now logs each run's CPU time)
   and the last of them ended at about 6,500 s; the whole-macro runs took 39,844 CPU s together. The same
   decks cost 10 to 25% less CPU on a lighter load (RET during a write 451 to 495 against 546 to 614 s),
   so 16 to 18 runs on the 8 cores lose a tenth or more to their sharing of the caches and memory. The
   Makefile is back at one priority. Open: the CI still takes about 107 to 110 minutes; the cost per
   cycle under Gear is set by the circuit's own edges, every cheaper step control tried stopped more runs,
   and what is left to try is fewer runs at once (less sharing) with the pattern runs first.

write_time's figure moves with its step cap (cause not found, open)
   Probing the cost of the ``write_time`` samples, the tt deck of sample 1 gave a write slack of 3.264 ns
   with its 0.25 ns step cap, 2.861 ns with 0.5 ns and 3.537 ns with 1 ns; sample 2 gave 3.380, 3.312 and
   3.096 ns (0 write errors in each; ngspice run of the generated decks of c603c04, schematic). A figure
   that moves by 0.4 ns with the step cap may not be settled at 0.25 ns either: a run at a tighter cap, and
   the crossing measurement's own interpolation, are still to be checked against it.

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

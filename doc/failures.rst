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

The drawn cell's storage-node wiring slowed the write past the pulse
   The drawn cell's Q and QB carry 5.05 and 4.90 fF of wiring, which the schematic cell did not, and the
   drawn column wrote too late at ss_cold and sf_cold. The dip on BLB has to pull the 16 high
   storage nodes down through their pull-ups, with a time constant of about 2.5 ns, and the cell then
   flips slowly through its weak WAX. Our benches missed it because every whole-macro pattern run, as well
   as ``write_time`` and ``halfselect``, used the schematic cell, and ``column_rw`` drove the drawn column
   with the row decoder's tt timing at every corner. On commit b347a6a (``signoff sim``, nominal devices
   unless said), with the wiring in the schematic cell, ``write_time`` at ss_cold wrote its '0' 2.28 ns after WWL fell and never wrote its '1';
   with WWL held on, both crossed 11.6 ns after CLK rise, against 9.4 ns for WWL fall. ``column_write``
   (the extracted column with the sequencer's and the row decoder's timing) gave -1.34 ns at ss_cold and
   -0.56 ns at sf_cold, and mismatch sample 5 at ss_cold read its '1' back as 0.

   Attempts, ``write_time`` at ss_cold, nominal devices, WWL fall less the later crossing:

   .. csv-table::
      :header: "Change", "Slack", "Against it"

      "VGND bias switch 2.0 um in place of 1.0 um", "'1' never crosses", "the faster VGND rise made it later"
      "dip divider 6 and 8 kOhm in place of 12 and 16 kOhm", "-1.45 ns", "twice the dip current, about +20 uW at tt"
      "WAX 0.2/1.0 um", "+0.60 ns", "the grounded word's cells came within 41 mV of flipping"
      "WAX 0.3/3.0 um", "+0.29 ns", "row half-select butterfly 21.8 mV at ss_cold (``halfselect``)"
      "WAX 0.2/2.0 um, write-pulse stages 3.6 um long", "+1.45 ns", "row half-select butterfly 44.1 mV at ss_cold (``halfselect``)"
      "write-pulse stages 4.2 um long, bottom divider 14 kOhm", "+2.11 ns", "write-driver pulse ends 16.3 ns after CLK rise at fs_hot"
      "rhigh RC stage, 80 kOhm on 54 fF, bottom divider 14 kOhm", "+6.65 ns", "a 15.0 ns WWL pulse at ss_cold, more than the write needs"
      "rhigh RC stage, 40 kOhm on 54 fF, bottom divider 14 kOhm", "+3.00 ns", "column half-select mean less 4 sigma at sf_cold 62.4 mV (was 72.7), 40.7 mV with a 30 mV retention-exit overshoot on VBIAS (20 samples)"
      "RC stage only, 60 or 80 kOhm, long stages 1.3 or 0.5 um", "+2.34, +3.35 ns", "bcs resistors at sf_cold and ff_hot: 1.15 and 1.00 ns there"
      "rhigh RC stage, 40 kOhm on 54 fF", "+2.60 ns", "adopted"

   Fix: the schematic cell and every leaf block carry their extracted wiring. The write-pulse chain has an
   RC stage on its rising edge, 40 kOhm of rhigh onto 54 fF of cap_cmim with an NMOS that resets it at
   CLK fall, so the pulse grows most where rhigh is high, at cold and at its slow corner. A lower dip
   floor was tried and dropped, since it took 10 mV from the column half-select at sf_cold.
   ``column_write`` holds the drawn column to the write at every corner and over mismatch at ss_cold and
   sf_cold.

The write trip's ramp was no longer slow against the cell
   ``halfselect`` read the write trip on a ramp from VDDM to 0.3 V in 0.1 us. With the storage-node wiring
   the cell lags it: at ss_cold (nominal devices) the trip read 897 mV, 1.4 mV above the dip floor, and 994,
   1021, 1040, 1052 and 1061 mV over 0.4, 0.8, 1.6, 3.2 and 6.4 us, so the figure held a dynamic part
   that grew as the cell slowed. Over 20 samples at ss_cold the write margin's mean less 4 sigma fell to
   -32 mV. Fix: the ramp takes 1.6 us, at a 3.2 ns step (1.6 mV of ramp, as before; a 0.8 ns step agrees
   within 1.3 mV at ff_hot), so the trip reads low by what the slower ramps add, about 20 mV at ss_cold.
   The write itself is held by ``write_time`` and ``column_write`` at every corner.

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
   retention, RET during a write) 400 MHz scaled by CLK; in the pattern runs a 400 MHz sine inside PWL
   windows with 1 ns ramps, over the first 16 ns of each write and idle cycle (13 ns before the write
   pulse grew) and the first 10 ns of each read of the checkerboard and address runs (16 ns in the
   march), and from 2 ns before to 30 ns after each RET edge, with a 50 ns step limit outside them. Every run keeps Gear and ngspice's tolerances. A
   run that still stops is run again with ngspice-restore to tell a simulator stop from a circuit fault;
   its rows stay in ``signoff/pending`` with a reason that starts with 'tool:', and a run of the same deck
   with the windows at 800 MHz (``make standin``) stands in for it outside CI. A stopped run is never a
   figure.

   .. list-table:: Attempts (schematic, one thread, ``signoff sim`` or the clean-clone CI run named)
      :header-rows: 1
      :widths: 4 40 56

      * - No.
        - Change
        - Result
      * - 1
        - ``reltol=1e-4``, then ``2e-4``, with Gear
        - Three checkerboards ended, at 1.7 to 2 times the CPU; the tt march stopped at 8.80 us.
      * - 2
        - PWL breakpoint grids through the ramp and every write window, then the ramp alone
        - Every pattern run still stopped, at 8.25 to 10.87 us (CI run of e382b61).
      * - 3
        - 200 MHz sine through the ramp; 400 MHz scaled by CLK in the short runs
        - The short runs ended with 0 errors (CI run of 8b86ab0); the pattern runs without the CLK cap
          stopped, but for the ff_hot checkerboard.
      * - 4
        - Current clamps on every node, zero inside -0.4 V to VDD + 0.4 V
        - No clamp current at any accepted point; the runs still stopped. Not adopted.
      * - 5
        - The short runs' recipe in the pattern runs, CLK-high sine at 400 and at 800 MHz, RET-edge windows
        - 9 of 11 ended at 400 MHz, 10 of 11 at 800 MHz (14% more CPU); ngspice-restore ended both
          400 MHz stops with 0 errors.
      * - 6
        - Extracted wire loads; 800 MHz in windows over each access cycle's first 13 ns and each RET edge
        - The runs that were carried through ended with 0 errors; the sf_cold address run stopped at
          8.763 us and the tt power run at 8.162 us.
      * - 7
        - 400 MHz in the same windows; 4 clock cycles in the address run's clocked retention
        - 8 of 10 pattern runs ended with 0 errors; 400 MHz saved under 1% of CPU against 800 MHz. Kept.
      * - 8
        - ``trtol=14 abstol=1e-10 vntol=1e-5`` in the pattern runs, for cost
        - 7 of 11 stopped in their first writes, at 8.002 to 9.008 us. Not adopted.
      * - 9
        - Attempt 7 with the select drivers, ngspice's tolerances (CI runs of c4610a6 and 28287ac)
        - Every pattern run ended with 0 errors but the sf_cold address run, which stops at 9.661 us
          (ngspice-restore and the 800 MHz stand-in end it with 0 errors); the tt power run stops at
          8.322 us at a 50 and a 10 ns step limit alike (ngspice-restore: 0 errors, 124.2 uW).
      * - 10
        - The trapezoidal rule in the pattern runs, for cost
        - 4 of 12 stopped within their first 12 access cycles. Not adopted.
      * - 11
        - The trapezoidal rule damped with xmu=0.4
        - 5 of 12 stopped, and the fs_hot checkerboard read 8 wrong bits where Gear reads none. Not adopted.
      * - 12
        - KLU in the pattern runs, for cost, on the circuit with the storage-node wiring and the RC stage
          (``signoff sim`` of the decks of 7cc15e2)
        - 8 of 10 ended with 0 errors, the sf_cold address run among them; the ss_cold checkerboard stops at
          8.619 us and the ss_cold address run at 9.621 us. The Sparse decks of this circuit were never
          run to their ends (the CI run of 51248ce passed its wall-clock limit first). Kept, with both
          ss_cold runs in ``signoff/pending``.
      * - 13
        - ``trtol=10`` in the pattern runs, for cost (7.5% less CPU over the tt checkerboard's first
          8.2 us)
        - The ss_cold checkerboard and address runs stopped at 8.0807 us, in their first write, where
          they end with ngspice's tolerances. Not adopted.
      * - 14
        - The checkerboard and address runs' read windows end 10 ns after CLK rise in place of 16 ns
          (the read window closes by 6.4 ns at fs_hot), for cost; writes, idle cycles and the march
          unchanged (``signoff sim`` of a copy of c015026 with the new decks, schematic, ten runs side
          by side)
        - All ten ended with 0 errors and every cell in its power-up state, the sf_cold address run
          among them (19,915 points; it had stopped at 10.024 us). The other nine took 940 to 1,010
          fewer time points each (about 5%) than in the CI run of c015026, and 330 to 420 fewer CPU s,
          on another day's machine. Kept.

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
   Cause. A pattern run costs about 300 time points a 40 ns cycle, set by the circuit's own edges (in the
   tt checkerboard of c4610a6, of about 223 accepted points a cycle, 47 in the 2 ns after CLK rise, 44
   after CLK fall and 65 inside the window), at about 4 Newton iterations a point, 80% of the time in the device load. With 16 to 18 runs
   on the 8 cores the same deck costs 10 to 25% more CPU than on a light load (caches and memory shared),
   and from run to run its CPU moves by up to 17% at the same time points. The CI run of 28287ac took
   6,593 s: 39,844 CPU s of whole-macro runs (the transistor march 3,346 of them), about 11,000 of
   mismatch samples and about 2,500 of the rest.

   Fix. The transistor march is a make target outside CI (``make march``); the specification runs the
   march on the model. The mismatch decks of ``write_time``, ``read_path``, ``halfselect`` and
   ``hold_snm`` were made cheaper without fewer samples or less measured (README, Whole-macro runs and
   the CI's time). The short runs take a 50 ns step limit through the power-up and the retentions with the
   clock stopped, the RET-during-write run presets the other word of each row from power-up, and every
   whole-macro run saves only what it measures. The pattern runs keep their recipe. Every whole-macro run
   and the ``write_time``, ``column_write`` and ``read_path`` decks factor with KLU, ``write_time`` takes
   30 samples a corner, and the RET-during-write run is made at three corners (CI over its time limit on a
   slower machine, below).

   .. list-table:: Attempts on the cost (schematic, one thread; CPU of the tt checkerboard deck cut at
      8.6 to 8.7 us unless said)
      :header-rows: 1
      :widths: 40 60

      * - Change
        - Result
      * - ``trtol=14 abstol=1e-10 vntol=1e-5`` (trtol 18 and 25 and reltol 1.5e-3 and 2e-3 moved
          crossings by 103 to 276 ps or one cycle's charge by 25%)
        - 582 against 763 CPU s, crossings within 51 ps; on all eleven decks 7 stopped in their first
          writes. Not adopted.
      * - The trapezoidal rule, pure and damped (xmu=0.4)
        - 29 to 30% fewer Newton iterations; 4 and 5 of 12 pattern runs stopped, and the damped rule read
          wrong data at fs_hot. Not adopted.
      * - The pattern windows' cap at 400 MHz in place of 800 MHz
        - Under 1% less CPU (2,644 against 2,669 s, whole run). Kept.
      * - A window made by a PWL function inside the cap's behavioural source (no breakpoints)
        - 23,154 against 22,996 Newton iterations. Not adopted.
      * - Input edges on CLK fall, so that their event merges with CLK fall's
        - 1.6% of the points and 0.7% of the CPU. Not adopted.
      * - The sequencer as its RTL in Icarus through d_cosim
        - 982 against 945 CPU s: an iteration is 20% cheaper, but every digital event is a breakpoint.
          Not adopted.
      * - The short runs' step limit at 50 ns in place of 10 ns through power-up and retention
        - The tt retention run's figures unchanged to the printed digits, settling 0.6248 against
          0.6225 us, 264 against 349 CPU s. Kept, but for the access run, whose sf_cold run stopped at
          50 ns and ends at 10 ns.
      * - The RET-during-write run presetting the other word from power-up, 10 cycles in place of 13
        - 451 to 495 against 554 to 617 CPU s, 0 errors at every corner. Kept.
      * - The macro's runs at nice 5, the march at one priority (CI run of 28287ac)
        - 6,593 s against 6,430 s (c4610a6). Not adopted.
      * - The transistor march out of CI, and cheaper mismatch decks
        - See the README's CPU table of the CI run.
      * - Transparent huge pages for ngspice's heap (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``; tt
          checkerboard deck of d9ac6f4 cut at 8.12 us, schematic, plain ngspice, two runs side by side)
        - The same 1,682 points and 5,337 iterations, 290 against 275 CPU s. Not adopted.
      * - ``itl4=20`` in place of 10, so that a hard point takes more Newton iterations before its step
          is cut (tt checkerboard deck of 741b923 cut at 8.2 us, schematic, plain ngspice, three runs
          side by side; the deck as it is: 2,370 points, 508 rejected, 8,228 iterations, 400 CPU s)
        - The same 2,370 points and 8,228 iterations, 404 CPU s: no point in that span fails to converge
          within 10 iterations, so every rejected point is one whose truncation error was too large, and
          about a fifth of the iterations go into them. Not adopted.
      * - ``trtol=10`` in place of 7, the same deck and runs
        - 2,152 points (485 rejected), 7,997 iterations, 370 CPU s: 7.5% less. Over the ten whole
          decks (``signoff sim`` of a copy of c015026 with ``--tolerances trtol=10``, ten runs side by
          side) the ss_cold checkerboard and address runs both stopped with 'Timestep too small' at
          8.0807 us, 0.74 ns after the CLK rise of their first write (1,261 points), where the decks
          with ngspice's tolerances end; the other eight were ended unfinished. Not adopted (Time step
          too small, attempt 13).
      * - The checkerboard and address runs' read windows ended 10 ns after CLK rise in place of 16 ns
        - All ten ran to their ends with 0 errors (Time step too small, attempt 14); the nine that also
          ended in the CI run of c015026 took 5% fewer time points, 19,313 to 21,417 against 20,309 to
          22,409, and 3,436 to 3,968 CPU s against 3,770 to 4,349 there, on another day's machine. Kept.
      * - ngspice-restore on the same deck (a diagnostic)
        - 2,368 points, 8,538 iterations, 404 CPU s: restoring the last accepted solution before a
          retried step costs nothing and saves nothing in that span.
      * - The ``rowdec`` deck with a step limit of 250 or 500 ps in place of its 50 ps (tt, schematic,
          plain ngspice, three runs side by side; 203 CPU s as it is)
        - 91 and 72 CPU s, but its delays moved by 4 to 65 ps at 250 ps (``t_en`` 0.980 against
          1.015 ns, the write-pulse tail 0.336 against 0.272 ns) and by up to 0.30 ns at 500 ps (read
          window 3.63 against 3.36 ns): the step limit is what holds its delays. Not adopted.
      * - KLU in place of Sparse 1.3 for the whole-macro transients (``option klu``; the trim's operating
          points before each run keep Sparse, on which an early macro's operating point gave a singular
          matrix with KLU). ``signoff sim`` at tt on a copy of a01a153 with the option, 13 to 14 runs on
          the 8 cores, against the CI run of 51248ce (the same decks but for the option, 16 runs)
        - The same figures to every printed digit and the same time points: retention 2,342 points and
          8,748 iterations, 431 against 622 CPU s; RET during a write 3,891 points, 795 against 1,090 s;
          access 4,115 points (15,158 against 15,120 iterations), 766 against 1,047 s. The tt checkerboard
          to 8.2 us, plain ngspice, six runs at once: 1,877 points both, every time within 0.2 ps, 409
          against 521 s. Over a whole pattern run the rounding moves the stops (Time step too small, above;
          the ten pattern runs with KLU are in the README, Whole-macro runs and the CI's time). Kept in the
          pattern runs, whose Sparse decks had not been run to their ends on the present circuit; the short
          runs keep Sparse, on which all of them ended in the CI run of 51248ce. write_time and read_path
          gave the same figures over 3 samples at tt in 15% and 7% less CPU, halfselect and hold_snm
          gained nothing; the mismatch decks keep Sparse, on which every sample ended in that run.
      * - KLU in the short runs at every corner, and in the write_time, column_write and read_path decks
          (``signoff sim`` of a copy of 2f584fd, 12 to 14 runs on the 8 cores, against the clean-clone
          CI run of 4d1a059)
        - Every run ended. Access, power, retention and RET during a write: the same figures to every
          printed digit and the same time points but at sf_cold, where the access run took 3,929 points
          against 3,922 and gave 5.440 ns against 5.422 ns, and the retention runs' array ratio moved in
          its fifth digit; 21 to 40% less CPU (access 605 to 680 against 789 to 861 s, retention 363 to
          387 against 601 to 634 s, RET during a write 626, 675 and 651 against 1,005, 1,024 and 1,075 s at ss_cold, sf_cold and ff_hot, power 1,147
          against 1,793 s). write_time (30 samples at each corner), read_path (30 at each of its three
          corners) and column_write (its 20 samples at ss_cold and sf_cold, and the nominal runs): every
          run ended, and the figures of 1 of the 150 write_time samples, 3 of the 90 read_path samples
          and 1 of the 40 column_write samples moved in their last digits (at most 0.24 ps and
          0.007 mV); column_write took 17 to 20% less CPU. Kept. ``rowdec`` keeps Sparse: with KLU its
          operating point printed 'singular matrix' at tt, ss_cold and ff_hot before gmin stepping found
          it.

CI over its time limit on a slower machine
   The clean-clone CI run of 4d1a059 took 9,539 s and 73,348 CPU s, past CI's 120-minute limit. Cause:
   on this machine the locked rows' runs alone take about 52,000 CPU s (the ten pattern runs 39,151), and
   the project's own runs had grown to about 20,000: ``write_time`` at 100 samples at five corners 8,173,
   RET during a write at five corners 5,111, ``column_write`` 3,718, ``rowdec`` 1,413, ``read_path``
   1,003. Fix: the work that measured nothing goes. KLU in every whole-macro run and in the
   ``write_time``, ``column_write`` and ``read_path`` decks (the table above). ``write_time`` takes 30
   samples a corner: in that run samples 1 to 30 gave a mean less 4 sigma within 0.09 ns of all 100 at
   every corner (tt 3.361 against 3.428 ns, ss_cold 0.716 against 0.785, ff_hot 1.094 against 1.170,
   sf_cold 0.826 against 0.877, fs_hot 4.456 against 4.544), and no sample of the other 70 came within
   1.2 ns of WWL fall. The RET-during-write run is made at ss_cold and sf_cold, where ``rowdec`` finds
   the least time from WWL's fall to retd's rise (1.42 and 1.32 ns; 1.49 to 2.01 ns at the other
   corners, with the WAX loads of ``doc/design_review.rst``, K10), and at ff_hot, the one corner where its first RET meets a rising WWL
   (``doc/design_review.rst``, K8); the new ``rowdec`` row ``ret_wordline_first`` holds WWL under 0.1 V
   as retd rises at every corner. The locked rows still need about 50,000 CPU s here with KLU, over 100 minutes of the 8
   cores, so on this machine CI cannot come under 100 minutes whatever the project's own rows cost
   (README, Whole-macro runs and the CI's time). The clean-clone CI run of d9ac6f4 took 7,922 s and
   60,457 CPU s, still over 120 minutes here; every run in it ended or stopped as in the run of
   4d1a059. Its runs' folder times show a tail: the pattern runs ended 3,709 to 5,460 s after the build,
   and the row decoder's five runs, last in the order of rows, started at 7,402 s and were the only runs
   left until 7,890 s. The row decoder's rows now come before the mismatch samples. Where a pattern run's
   points lie (tt checkerboard deck of d9ac6f4 cut at 8.2 us, schematic, plain ngspice): 515 in the 250 ns supply
   ramp, 177 in the rest of the 8 us power-up, 207 in the RET exit and its idle cycle, and 184 to 260 in
   each of the first four writes, so the power-up is about 3% of a pattern run and the cycles are the rest.
   The clean-clone CI run of 741b923 (the same decks, the row decoder's rows before the mismatch
   samples) took 6,892 s and 54,737 CPU s: every whole-macro run took the same time points as before, in
   5 to 18% less CPU on that day's machine; its last runs were the trim's short samples, ending 6,850 to
   6,861 s after the build, and the runs kept 98% of the 8 cores busy. The locked rows took about 45,700
   CPU s of it, 95 minutes of the 8 cores, so the run stays over 100 minutes here, though within the CI's
   120-minute limit.
   The clean-clone run of c015026 on the same decks took 7,411 s and 58,863 CPU s, past 120 minutes. The
   run of bc1e58d, whose pattern runs take 5% fewer points (the reads' windows end at 10 ns), took
   55,247 CPU s over 7,025 s of spec checks, at about 7% more CPU a time point than the run of 741b923,
   and failed on a stale pending row (below).

Stale pending row for a missed stretch row
   The run of bc1e58d ended SIGNOFF FAIL on ``settle_write`` in ``signoff/pending``: signoff reports a
   missed stretch row as a note, so nothing failed under that row, and a pending row with nothing under
   it fails. Earlier runs had rows not measured (the sf_cold address run stopped) and did not reach that
   check. Fix: the row is gone; the missed stretch rows stand under the key ``stretch_misses``, which
   signoff does not hold to a failing item.

Word-line loads of the rowdec bench shorter than the cell's WAX
   ``benches/rowdec.sp`` loaded each WWL with 16 WAX gates 2.45 um long, a length from an early cell; the
   cell's WAX is 3.0 um. Cause: the bench's loads are typed in by hand and were not updated with the
   cell. Fix: the loads are 3.0 um; the sf_cold time from WWL's fall to retd's rise went from 1.368 to
   1.319 ns and every ``rowdec`` row still holds at every corner (``signoff sim``, schematic, and the
   clean-clone CI run of d9ac6f4). The sizing comments in ``circuit/row_decoder.spice`` still give 2.45 um.

write_time's figure moves with its step cap (settled; read_path's too)
   Probing the cost of the ``write_time`` samples, the tt deck of sample 1 gave a write slack of 3.264 ns
   with its 0.25 ns step cap, 2.861 ns with 0.5 ns and 3.537 ns with 1 ns; sample 2 gave 3.380, 3.312 and
   3.096 ns (0 write errors in each; ngspice run of the generated decks of c603c04, schematic).

   Cause: the delay chain's timing, not the crossing measurement. On the deck of 80c5594 (tt, sample 1),
   the 0.25 ns cap against 0.025 ns moved the cell's crossing by 19 ps (13.272 against 13.253 ns) and WWL's
   fall by 179 ps (16.364 against 16.185 ns); the error builds up along the chain (ckw 38 ps, cke 77 ps)
   and in the gates from cke to WWL. ``read_path`` moves the same way: its window end and sense flip come
   from the same chain. A step cap over the whole run settles both figures (ngspice runs of the decks of
   80c5594, tt, sample 1, schematic):

   .. list-table::
      :header-rows: 1

      * - Step cap over the whole run
        - write_slack_ns
        - read_slack_ns
      * - 0.25 ns (the decks until now)
        - 3.092
        - 2.781
      * - 0.1 ns
        - 2.966
        - 2.545
      * - 0.05 ns
        - 2.936
        - 2.518
      * - 0.025 ns
        - 2.932
        - 2.514
      * - 0.0125 ns
        - 2.929
        - 2.512

   Fix: both decks cap the step with a sine on a dummy node from 1 ns before CLK rise until the
   write-driver pulse has ended (``write_time``) or the read window has closed (``read_path``), read
   through controlled sources, and take a 1 ns step limit elsewhere. Two tighter sines agree within 17 ps,
   so the decks use the looser, 2 GHz (ngspice runs, schematic, sample 1; the write decks are those of
   this fix, the read deck that of 80c5594):

   .. list-table::
      :header-rows: 1

      * - Step cap
        - write_slack_ns, tt
        - write_slack_ns, ss_cold
        - read_slack_ns, tt
      * - 1.5 GHz sine
        - 2.952
        - 1.822
        - 2.546
      * - 2 GHz sine (the decks)
        - 2.930
        - 1.804
        - 2.525
      * - 3 GHz sine
        - 2.915
        - 1.796
        - 2.526
      * - 4 GHz sine
        - 2.912
        - 1.795
        - 2.517
      * - 0.0125 ns over the whole run
        - 2.908
        - 1.793
        - 2.512

   The 2 GHz figures lie 11 to 22 ps above the 0.0125 ns run, which took about six times the CPU. Over
   20 samples at tt (``signoff sim``, same seeds, decks of 80c5594 with the 0.25 ns cap and with the 2 GHz
   cap), the mean write slack went from 3.185 to 3.113 ns, the mean row_hold_min from 912 to 889 mV and
   the mean read slack from 2.784 to 2.594 ns: the figures of the 0.25 ns cap were optimistic.

Write trip read high at a 1 ns step
   The ``halfselect`` write trips come from a 9 mV/ns ramp on one bit line, run at a 1 ns step. On 20
   samples a corner (``signoff sim``, schematic, same seeds), 0.2 and 0.05 ns agree within 0.3 mV, while
   1 ns reads the trip high: the write margin moves by -0.5 mV at tt and +0.1 mV at ss_cold, but at ff_hot
   its mean falls from 53.1 to 45.5 mV, by up to 11.5 mV in one sample. The margin at 1 ns was optimistic
   exactly where it is thinnest. Fix: the write-trip transient moves the ramp by under 2 mV a step (0.2 ns
   on the ramp of that time, 3.2 ns on the present 1.6 us ramp).

A write_time and a read_path sample stopped on the installed ngspice
   In the clean-clone CI run of b42b919, sample 21 of ``write_time`` at ss_cold stopped with 'Timestep too
   small' at 20.57 ns, after the write (node vbiascol), and sample 16 of ``read_path`` at ss_cold at
   38.2 ns, after its last measurement (node clk); every other sample of both benches ended. Both stops
   repeat to the digit. ngspice-restore ran both decks to their ends (write slack 2.1737 ns, read slack
   2.0607 ns, 0 errors), so the stops are the simulator's (Time step too small, above). Fix: both decks
   take a 0.5 ns step limit in place of 1 ns outside their capped windows; on the installed ngspice the
   two samples then end with 2.1685 and 2.0603 ns and 0 errors, and every sample of both benches at every
   corner ended (``signoff sim``, schematic, before the CI run named in the README).

Decoder split moved the whole-macro runs' steps
   To take the idle 15 rows out of the ``write_time`` and ``read_path`` decks, ``row_decoder`` was first
   split into a timing part, predecoders and 16 row subcircuits, the same devices, sizes, nets and loads
   when flattened (``rowdec`` at tt gave the same figures and time points). The tt power run, which stops
   on the installed ngspice at 8.32214 us after 2,947 time points (reproduced with the unchanged decoder,
   ``signoff sim``, schematic), then ran to its end: 6,092 points, 0 errors, 124.07 uW. A split that kept
   every device in its old order, with only the timing part as a subcircuit, also carried that run past
   8.322 us. The new device or net names alone change the whole-macro runs' step sequences, and with them
   which runs stop (Time step too small, above), which only a CI run of all of them would show. Fix:
   ``row_decoder`` is left exactly as it was, and ``scripts/make_rowdec_parts.py`` copies its timing part
   and row 15 out of it into ``build/rowdec/rowdec_parts.spice`` (``rowdec_timing``, ``rowdec_row``), which
   the two benches take.

Power-up state check
   ``meas ... find v(q,qb)`` is refused for saved vectors. The check now measures Q and QB apart.

Reads at ss_cold
   The access run at ss_cold read 16 wrong bits over its four reads and lost 2 DOUT bits in the 2 us with
   the clock stopped high, while its access time came out at 3.05 ns. The reads were right: the '1' writes
   had not landed (see the write pulse above). The ``read_path`` bench now holds the '0' read against the
   window end and the '1' read against 15 leaking cells over mismatch.

Rows still unmet
----------------

Each binding row that is not met stands in ``signoff/pending``. The rows of the sf_cold address run and
the tt power run stand there because those runs stop on the installed ngspice; the attempts on them are
the table of Time step too small, above. The cause is the same for all: ngspice restarts a failed Newton
solve from the diverged iterate, and the PSP models have no voltage limiting, so a run either stops or,
more rarely, lands a cell or a latch in its other state without stopping. A cure that CI can carry needs a
restart from the last accepted point in the simulator, or limiting in the model; both lie outside this
design.

Active power over its limit with the longer write pulse
   The tt power run of the clean-clone CI runs of 51248ce and 6a527c1 ended with 0 errors and 153.44 uW,
   over the 150 uW limit (124.43 uW from the stand-in before the storage-node wiring and the RC stage).
   Cause: the RC stage lengthened WWL and wpulse at tt by 2.6 ns, and for as long as they are high the
   dip dividers of the 8 written columns (about 18 uA each at tt) and the WAX crowbar of the row's 16
   cells draw from VDDM; the RC stage's cap and the extension's long stages were also charged in every
   read cycle. The pulse cannot simply be shortened at tt: the cell needs its length at ss_cold, sf_cold
   and ff_hot, and each delay element tried is about as long at tt as at the corner that needs it most.

   .. csv-table::
      :header: "Write-pulse delay", "WWL pulse at tt", "Slack at sf_cold / ff_hot (write_time)"

      "long stages 2.6 um, rhigh RC 40 kOhm (in the design)", "8.84 ns", "2.10 / 2.50 ns"
      "long stages 1.3 um, rhigh RC 60 kOhm", "7.87 ns", "1.15 / 1.00 ns"
      "long stages 0.5 um, rhigh RC 80 kOhm", "8.22 ns", "1.40 / 0.91 ns"

   The write extension now runs in write cycles only; the row stays unmet at 151.30 uW, its best figure.
   Each attempt on the power, from ``signoff sim`` (schematic, fixed seeds): the tt power run, and
   ``write_time`` slack over 20 mismatch samples, mean / mean less 4 sigma, in ns. Devices added or taken
   away change every later mismatch draw: the first and third rows each have a device list of their own,
   and the divider rows draw as the second.

   .. csv-table::
      :header: "Change", "Power at tt", "ss_cold", "sf_cold", "ff_hot", "Outcome"

      "none (the design of 6a527c1)", "153.44 uW", "2.38 / 0.54", "1.95 / 0.73", "2.46 / 1.19", ""
      "write extension idle in reads (NOR2 tap with the inverse of wr)", "151.30 uW", "2.43 / 0.79", "1.97 / 0.86", "2.23 / 1.10", "kept"
      "and a ratioed stage in place of the two long stages: two 0.2/3.0 NMOS against a 0.3/0.6 PMOS keeper on a 1.0/1.4 NMOS cap", "149.01 uW", "2.24 / 0.26", "1.62 / 0.01", "2.12 / 0.12", "left out: the stage's own mismatch takes the write margin (sigma 0.40 and 0.50 ns at sf_cold and ff_hot)"
      "and the dip divider at 2x (24 and 32 kOhm), RC 56 kOhm", "144.99 uW", "2.26 / 0.26", "1.76 / 0.54", "2.48 / 1.84", "left out: column half-select at sf_cold 80.5 mV mean, 7.7 sigma, mean less 4 sigma 49.6 mV against 50"
      "and the dip divider at 1.5x (18 and 24 kOhm), RC 48 kOhm", "147.12 uW", "2.34 / 0.53", "1.89 / 0.73", "2.47 / 1.71", "left out: half-select at sf_cold with the 30 mV retention-exit overshoot on VBIAS 37.5 mV mean less 4 sigma (50.9 before); write-pulse end 17.19 ns at ss_hot_low (16.67 before)"
      "and the same with the offset diode at 0.67 um, long stage Xd10 2.2 um, RC 48 to 56 kOhm", "not run", "1.77 to 2.52 (nominal)", "1.24 to 1.63 (nominal)", "1.82 to 2.07 (nominal)", "left out: 0.4 to 0.9 ns below the 1.5x divider's nominal 2.03 and 2.68 at sf_cold and ff_hot"
      "and the dip divider at 1.2x, RC 40 or 44 kOhm", "not run", "", "", "", "left out: ``column_rw`` 1 error at ss_cold"

   The ratioed stage lengthens the pulse at sf_cold and ff_hot against tt, as the cell does, but it is a
   fight of two small devices, and its mismatch adds to the pulse's own spread. The divider's dip current
   is most of the write's charge, so a longer divider saves more than the longer pulse costs. But the
   offset diode then carries less current and the floor falls by 13 to 23 mV (operating point of
   ``precharge_write``), which takes the column half-select margin; a narrower diode keeps the floor and
   the half-select (70.2 mV mean less 4 sigma at sf_cold, 20 samples) but gives back the write time, which
   the RC stage can restore only at the cold corners, and the long stages, which could restore it at
   ff_hot, already bring the pulse end to its limit at ss_hot_low. The 1.2x and 1.5x dividers also wrote
   '0's wrong in ``column_rw`` at ss_cold, whose WWL of 6.30 ns is shorter than the macro's. Left to try: a
   dip that holds its floor with less current than a divider (a clamp), or a write that needs less of the
   pulse at sf_cold and ff_hot.

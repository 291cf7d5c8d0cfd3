Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand arithmetic, and a second set of
cases was found later by reading the plan against the specification. Each finding below gives the failing
case, how serious it was, what the design does about it, and the bench, row or test that exercises it.
"Pending" means the run exists but the figure is not yet met or not yet run at every corner; the item then
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A raised VGND does not weaken a cell with WAX on, so a WAX strong enough to write at 300 mV also flips
       the grounded half-selected word of the row.
     - blocking
     - WAX is sized by the row half-select at VSS alone. The write is made by a bounded bit-line dip held until
       WWL falls, with VGND at the bias lifting the low node.
     - ``halfselect`` (``hs_nm_mv`` and ``write_margin_mv``), ``checkerboard``, ``address``
   * - R2
     - A '1' read decays while RWL and the latch stay open for the whole clock phase (15 leaking read stacks
       at ff_hot), and with the clock stopped high DOUT turns to 0.
     - blocking
     - Self-timed read window. RWL and the sense enable are a pulse, the output latch closes at its end, and
       the sense latch is isolated while RBL is precharged again.
     - ``access`` reads a 1 from a column whose other 15 cells hold 0, then stops the clock high for 2 us
       and raises RET (``hold_errors``)
   * - R3
     - Sense-latch reset and output-latch close were both timed from CLK fall, so DOUT could turn to 0xFF.
     - serious
     - The output latch closes at the end of the read window. The sense latch resets only at CLK fall.
     - ``checkerboard`` and ``address`` sample DOUT 0.5 ns before the next CLK rise
   * - R4
     - VBIAS follows rhigh's temperature coefficient, so a bias fixed at 340 mV in the half-select bench was up
       to 39 mV milder than silicon at the cold corners.
     - blocking
     - The cell's conditions hold for 245 to 390 mV. ``halfselect`` and ``hold_snm`` take VBIAS from the
       generator trimmed at 27 C in the same sample and run at the corner's temperature. Every whole-macro
       bench applies the code that its own trim search picks.
     - ``halfselect`` (prints the VBIAS used), ``hold_snm``, ``vgnd_trim`` (``drift_mv``)
   * - R5
     - RET during a write moved the other word's columns to the bias while WAX was still on.
     - serious
     - RET drops every word line at once. The columns follow ``retd``, RET delayed by more than the WWL fall
       at ss_cold.
     - ``ret_write`` raises RET 1.76, 4.91 and 8.06 ns after a write's CLK rise, then reads the other word
       of the row (ss_cold, sf_cold, ff_hot); ``rowdec`` (``ret_wordline_first``) at every corner
   * - R6
     - The first writes after power-up see an empty reservoir, charged by the 50 nA trickle alone.
     - serious
     - The refill source is also on whenever VBIAS is below the tap, in both modes.
     - ``checkerboard`` and ``address`` start from a supply ramp with RET high; ``loop`` prints ``startup_us``
   * - R7
     - With 8% steps the trim range barely covered the rhigh spread.
     - serious
     - 8.5% steps, with 300 mV at least 9 mV inside the range at both rhigh extremes.
     - ``vgnd_trim`` (``cover_mv``, ``error_mv``)
   * - R8
     - The retention budget left too little OTA tail current for a stable regulator.
     - serious
     - String and reference branch at 50 nA, retention tail about 0.45 uA, 15 pF reservoir.
     - ``loop`` (``pm_ret_deg``), ``retention`` (``iret_ua``)
   * - R9
     - The CI budget undercounted the whole macro.
     - blocking
     - Whole-macro benches set ``minutes = 60`` and print their device count (``inventory``) and CPU time
       (``rusage``). The whole CI time is recorded in the README.
     - every whole-macro bench's log
   * - R10
     - Reservoir ripple per write exceeded its budget on 10 pF.
     - minor
     - 15 pF reservoir.
     - ``power`` prints ``vbias_min_mv`` and ``settle_ns``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - What the design does
     - Covered by
   * - S1
     - Identical cells power up alike, so one write direction is never tested on transistors.
     - Each pattern bench powers every cell up in the complement of the data that will be written into it,
       steered by its initial charge, and counts the cells found in another state just before the first
       write (``init_wrong``).
     - ``checkerboard``, ``address``, ``access``
   * - S2
     - No bench reads data back after retention, so a lost bit-line supply in standby goes unseen.
     - ``checkerboard`` enters retention between its write and read passes with the clock stopped, and
       ``address`` does the same with the clock running.
     - ``checkerboard``, ``address``
   * - S3
     - The half-select bench took a favourable trim result rather than the worst bias that trim allows.
     - In every sample the column half-select is taken at the highest bias that trim allows at the corner's
       temperature, the larger of the trimmed VBIAS and 312.75 mV (300 mV plus half a trim step) times the
       sample's own drift from 27 C, plus 10 mV of ripple. The write margin is taken at the lowest, the smaller
       of the trimmed VBIAS and 287.25 mV times the drift. The cell sees these two levels from bench sources.
     - ``halfselect`` (``hs_nm_mv``, ``write_margin_mv``)
   * - S4
     - VGND accuracy was measured in retention only, while the shunt's operating point moves in active mode.
     - ``error_mv`` is the worse of retention and idle active mode after the one trim. The active shift is 6 to
       10 mV (largest 18.3 mV of error at sf_cold). The OTA tail is not yet scaled with the shunt current.
     - ``vgnd_trim`` (``error_mv``, ``error_active_mv``)

Review of the first circuit
---------------------------

These were found by running the first circuit (schematic, ``signoff sim``, fixed seeds).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The access run at ss_cold wrote 0xFF over 0x00 and read 0x00. The written cell had not crossed when
       WWL fell after 3.2 ns; a March C- at tt read 8 wrong bits the same way.
     - blocking
     - The write pulse is lengthened to about 9.9 ns at tt and 10.6 ns at ss_cold by three more
       long-channel stages, and the read window ends on its own, earlier tap. Cell and dip floor are
       unchanged.
     - ``write_time`` (``write_slack_ns``, mean - 4 sigma of 30 samples at every corner, and
       ``write_errors``), ``march`` at tt
   * - W2
     - The ss_cold access run printed 3.05 ns while reading 16 wrong bits, because ``access_ns`` timed
       DOUT7 alone and the read errors gated nothing. DOUT also showed the sense latch's reset state for
       about 1 ns at the start of every read.
     - serious
     - The output latch is now a master-slave register on ``rwin``, so DOUT changes once, at the end of the
       read window. ``access_ns`` is CLK 50% to the last of the eight DOUT crossings over a '0' and a '1'
       read, and a bit that does not move fails its measure and the run.
     - ``access`` (``access_ns``, ``errors``, ``dout_glitches``) at every corner
   * - W3
     - Whole-macro runs stopped with 'Timestep too small' at the IREF node: the ss_cold checkerboard at
       0.553 us in the supply ramp, ff_hot and sf_cold checkerboards, address and RET-during-write at tt.
     - blocking
     - Not fixed. The cause is a Newton step that diverges at a regeneration and is retried from the
       diverged solution until the PSP model returns NaN: ngspice starts the PSP devices from their last
       solution, accepted or not. ``reltol=2e-4`` runs the ss_cold checkerboard through at 1.7 times the
       CPU, which CI cannot afford for every pattern run. A sine step cap through the supply ramp carries
       every run past the power-up regeneration, and a second one while CLK is high carries the short runs
       (access, power, retention, RET during a write) to their ends at every corner. The pattern runs
       still stop in active cycles; breakpoint grids, the CLK-high cap and current clamps on every node
       only moved their stops. They stay in ``signoff/pending`` (``doc/failures.rst``, Rows still unmet).
     - every whole-macro run at every corner in CI
   * - W4
     - The README's results table mixed runs and said "not run" for rows that CI had run.
     - serious
     - The table is filled from one named CI run's ``spec/table.md``, with its total time and each
       whole-macro run's CPU time. The CI run of 8b86ab0 took 3,627 s, under 75 minutes, after the short
       runs' supply ramp was cut to 250 ns and the access run's CLK-high step cap was ended after its last
       read; its pattern runs still stop early (W3), and runs that reached their ends would cost more.
     - the README, read at the next review

Review of the write and read timing change
------------------------------------------

The change behind W1 and W2 (a longer write pulse, a read window with its own end, and the output register
on ``rwin``) was reviewed before it was kept. The reviewer worked the cases by hand and with short runs of
the row decoder and the write-time deck at nominal devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Four added 2.6 um stages take about 2.1 ns each and slow when hot: t_wp 15.4 ns at fs_hot and 17.4 ns
       at ss, 85 C, 1.08 V, where CLK fall ends the pulse and the chain is not reset before the next CLK
       rise, so a second write's WWL and dip start late.
     - serious
     - Two added stages, fed from their own minimum-size tap off the read window's restore so that the read
       window carries no extra load.
     - ``rowdec`` rows ``write_pulse_end`` and ``write_chain_reset`` (at most 17 ns) at every corner; the
       ss, 85 C, 1.08 V crossing in ``doc/crossings.rst``
   * - P2
     - While WWL is high, the written word's cells push their WAX crowbar current into VBIAS: 40.7 uA at tt
       and 64 uA at ff_hot for 9 cells, so a 9 to 12 ns pulse lifts VBIAS by 23 to 39 mV, against 10 mV in
       the budget, while the other cells of the written columns sit at the dip floor.
     - serious
     - The shorter pulse of P1 cuts the charge to about 310 fC at ff_hot (23 mV on 13.5 pF). The
       column half-select case of ``halfselect`` now adds 25 mV instead of 10 mV above the highest trimmed
       bias, and the power bench prints the measured rise.
     - ``halfselect`` (``hs_nm_mv``) at every corner; ``power`` (``vbias_rise_mv``) at tt
   * - P3
     - With DOUT changed only at the window end, a read that leaves DOUT unchanged has no crossing to time.
     - minor
     - The access run reads the complement word just before each timed read, and a bit with no crossing
       fails its measure and the run.
     - ``access`` at every corner
   * - P4
     - The new write-time row had no CPU budget: about 8 CPU s a sample, 70 CPU minutes for 100 samples at
       five corners.
     - minor
     - The production trim runs on the generator alone and the column deck has no operating point; the
       cost is counted in the README's CI time.
     - the whole CI run's time in the README

Review of the corners and the drawn column
------------------------------------------

The landed commit 1ab11a9 was measured on copies of it (schematic, fixed seeds). W1, W2 and W4 held. These
are the findings, with what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W5
     - Nine of ten pattern runs stopped with 'Timestep too small' on the installed ngspice (tt checkerboard
       at 8.85 us, ss_cold address at 8.09 us). The cause is in the simulator: the OSDI load starts a retried
       step from the rejected iterate, and ngspice-restore, which restores the last accepted solution, ran
       the same decks to their ends with 0 errors.
     - blocking
     - The pattern runs take the 250 ns ramp with its step cap, a sine step cap in PWL windows over the first
       16 ns of each access cycle (13 ns until the write pulse grew) and over each RET edge, and a 50 ns step limit outside them
       (``doc/failures.rst``, Time step too small, attempts 6 and 7). A run that still stops keeps its rows
       in ``signoff/pending`` with a 'tool:' reason and a stand-in run (``make standin``).
     - ``checkerboard``, ``address`` at every corner and ``march`` at tt. In the CI run of c4610a6 ten of
       the eleven ended with 0 errors; the sf_cold address run stopped at 9.661 us and stands in
       ``signoff/pending`` with its ngspice-restore and stand-in results (README, Whole-macro runs)
   * - W6
     - The schematic carried a fraction of the drawn wiring: 13 fF on VGND against 89.8 fF extracted, 13 to
       18 fF on lines that carry 105 to 261 fF across 16 columns.
     - serious
     - Every estimate is at least the extracted figure (README, The drawn column, with the table per net),
       in the array, the column and the block benches. The write's VBIAS dip grew to 32.2 mV at ss_cold and
       37.3 mV at ff_hot (power run), so write_time takes 40 mV of ripple in place of 10 mV. A break-it review of that
       budget change found it short (V1 to V3 below, open; V4 fixed). The word and bank selects (wsel,
       bsel) were driven by the sequencer's own gates (sg13g2_xor2_1, sg13g2_or2_1): on 257 and 97 fF, CLK
       rise to bsel rose from 0.63 to 4.41 ns at ss_cold (``rowdec``), after WWL rises at 2.80 ns. One
       sg13g2_buf_8 now drives each select (0.98 ns at ss_cold), after a break-it review (S1 to S3 below).
       The word-line, read-window and write-pulse drivers keep their sizes: their slower edges on the
       extracted loads leave every timing row met (access 4.79 to 6.74 ns, write pulse end at most 11.2 ns
       of 17, write time positive at every corner).
     - ``access``, ``write_time``, ``halfselect``, ``read_path``, ``rowdec`` and ``loop`` at every corner,
       and the power run's ``vbias_dip_mv``, with the new loads; the rows sequencer_outputs and
       select_delay of ``rowdec``
   * - W7
     - VDDM and VDDP had no stated relation; 0.24 V apart the write or the row half-select fails.
     - minor
     - The README states that they are one supply on two pins, and gives the largest split measured to
       hold every block run: 0.09 V in either direction at ss_cold, ff_hot and sf_cold (schematic,
       nominal), limited by the row half-select at ss_cold with VDDP high.
     - ``doc/crossings.rst``, Largest split; ``crossing_supplies`` in ``signoff/pending``
   * - W8
     - With every pattern run at its end, CI would take up to about 110 minutes of 8 cores, against its
       120-minute limit, and the march and the late address runs would start in a second round.
     - serious
     - The windowed cap and the 50 ns step limit in the pattern runs, 4 clock cycles in the address run's
       clocked retention, the march in a configuration of its own (``signoff/march.toml``), and the
       macro's runs 16 at a time, so that all eleven long runs start at once. The CI run of b54c253 took
       6,479 s, over the 100-minute target. Since then the retention, power and RET-during-write runs
       take a 50 ns step limit. Looser tolerances in the pattern runs (19 to 24% less CPU) made 7 of 11
       stop in their first writes and were not taken (``doc/failures.rst``, Cost of the long runs). The
       CI run of c4610a6 took 6,430 s (107 minutes), still over the target. The trapezoidal rule, pure and
       damped, took 29 to 30% of the iterations out of a pattern run but stopped 4 and 5 of the 12 runs, and
       the damped rule read one word wrong at fs_hot: not taken. The RET-during-write run lost 3 of its 13
       cycles. The CI run of 28287ac, with the macro's runs at nice 5, took 6,593 s: open.
     - the README's table of every whole-macro run and the time of the last clean-clone CI run

Review of the ripple budget with the extracted loads
----------------------------------------------------

The change from 10 to 40 mV of ripple in ``write_time`` was given, with the specification, to a fresh
reviewer whose only job was to break it. It ran ``write_time`` and ``halfselect`` with 10 fixed-seed samples
in clones of 90431a3, a short bench of the generator with the full array and row decoder and timed selects
("SB", no sequencer), and a bench of the generator alone stepping ``act`` ("RX"), all on the schematic. None
of these is fixed yet; each stands in ``signoff/pending`` under ripple_budget.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - 40 mV does not cover the write's dip. One write dips 40.9 mV at ff_hot and 47.5 mV at sf_cold from
       the settled VBIAS (SB); back-to-back writes stack it to 49.7 mV at ff_hot and past 68.9 mV at sf_cold.
       The power run misses this: its writes are 80 ns apart and it measures from VBIAS at CLK rise.
       ``write_time`` at sf_cold with 75 mV still wrote (2.66 ns mean, 0.16 ns sigma).
     - serious
     - Take the allowance from back-to-back writes against the settled VBIAS at every corner (about 50 mV
       at ff_hot, 70 mV or more at sf_cold), or raise the active refill or the reservoir.
     - open
   * - V2
     - The static write margin taken without ripple does not cover ff_hot: on the same 10 samples, mean less
       4 sigma is 3.3 mV without ripple and -5.7 mV with the bias 40 mV lower, and the write happens while
       VBIAS is 27 to 41 mV low (SB). The lowest column bias at ff_hot, 218 to 234 mV, is below the plan's
       245 mV.
     - serious
     - Take the write margin at the low side less the ripple, and restate the bias range the cell holds over.
     - open
   * - V3
     - Leaving retention kicks the tap (275 to 405 mV at ff_hot, RX) and VBIAS overshoots its settled active
       level by 37 to 97 mV (ss_cold to ff_hot; 424 mV at sf_cold, above the plan's 390 mV), still 41 mV
       high 200 ns later, when the first write is allowed 40 to 80 ns after RET falls. ``halfselect`` at
       sf_cold with 30 mV more on the high side kept 56.7 mV at mean less 4 sigma (limit 50).
     - serious
     - Keep the tap from seeing the tail switch (an RC on the tap or a dummy switch), or hold the first write
       until VBIAS settles; add a write on leaving retention to a bench.
     - open
   * - V4
     - ``benches/vbias_load.spice`` puts 768 fF on VBIAS for 16 VGND lines, where the extracted wiring alone
       is 1,440 fF.
     - minor
     - 1,490 fF: 16 VGND lines at 90 fF and the 49 fF VBIAS line; the cells' low nodes are the devices
       beside it. ``loop`` at the five corners: phase margin 57.6 degrees in retention (ff_hot) and 59.8
       in active (ss_cold), where it was 56.8 and 59.4 (schematic).
     - fixed; ``loop``, ``halfselect``, ``hold_snm``

Review of the select drivers
----------------------------

The buffers on wsel and bsel, with the new ``rowdec`` rows, were given with the specification to a fresh
reviewer whose only job was to break them. It ran ``rowdec`` at the five corners, a copy of it with one
VGND switch, 16 cells and the 90 fF VGND line on each bsel, and the generated ss_cold ``write_time`` deck
with its selects moved later, all on the schematic; no whole-macro run and no mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first row proposed, bsel at least 1 ns ahead of WWL as "ten time constants of VGND", did not hold
       its own reason: at ss_cold VGND's rise through the switch's NOR chain takes 1.72 ns (10 to 90%), and
       VGND stood at 304.5 of 350 mV when WWL rose 1.84 ns after bsel.
     - serious
     - How far bsel runs ahead of WWL is reported, not limited. The ``write_time`` bench, which measures the write against WWL
       fall with the column's own switch and VGND line, now drives its selects 1.2 ns after CLK at every
       corner, and the row select_delay holds the product's select at most 1.2 ns after CLK (0.98 ns at
       ss_cold).
     - ``rowdec`` (select_delay, sequencer_outputs) and ``write_time`` at every corner
   * - S2
     - ``write_time`` drove its selects 0.3 ns after CLK, where the product gives 0.93 (wsel) and 0.98 ns
       (bsel) at ss_cold; with the selects 0.68 ns later the ss_cold deck's slack fell from 2.327 to 2.220 ns
       (0 errors).
     - minor
     - As S1: 1.2 ns after CLK.
     - ``write_time``
   * - S3
     - The four buffers add 0.95 uW to the sequencer at tt (``seq_power_uw`` 21.94 uW against 20.99), where
       the plan's power budget gives the sequencer and clock 15 uW; 139 nA from VDDP in retention at ff_hot,
       outside the retention row, which measures VDDM as its definition says.
     - minor
     - None to the design: the average-power row (150 uW) holds the total.
     - the power run at tt

Review of the pattern runs, the loads and the CI
------------------------------------------------

The landed design up to 78cbaa4 was read (bias generator, VGND switch, write driver, the pattern-bench
generator, ``signoff/pending``, the CI script and the failure notes) and copies of it were run with
``signoff sim``, schematic, fixed seeds, one thread a run. The findings on the CI and the benches are
below; those on the VGND regulator through write bursts, the leaf wiring, standby with the clock running,
the VBIAS test pin, RET inside an access and the integration rules are repaired in later work and stand
in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - CI left no room for the model, the logic bench and the flow: the CI runs of d6dda85, d8020af and
       78cbaa4 took 6,556, 6,620 and 6,627 s against the hard limit of 7,200 s, with 39,844 CPU s of
       whole-macro runs (the transistor march 3,346 of them), about 11,000 of mismatch samples (a
       write_time sample 10.3 s, halfselect 5.9, read_path 8.2, hold_snm 4.0) and about 2,500 of the rest.
     - serious
     - The transistor march is a make target outside CI (``make march``). The mismatch decks measure the
       same for less: ``write_time`` and ``read_path`` drive row 15 through the decoder's timing part and
       one row copied out of the unchanged ``row_decoder``, with the other rows as gate loads, and take
       the corner point in the trim's ngspice run; ``halfselect`` solves the generator and the cells in
       two stages and searches the trim code instead of sweeping all eight; both SNM benches skip the
       plain Newton start that never converged, and the SNM arithmetic imports numpy with one BLAS
       thread. Each cheaper deck was checked against the old one on the same seeds (20 samples at two
       corners; every difference inside the sampling noise). ``scripts/cpu_meter.py`` gives the CPU of
       every run of the CI by bench and corner.
     - The README's CPU table of the CI run; ``make march`` (README, The march)
   * - X4
     - ``write_time``'s slack moved by 0.4 ns with its step cap (tt, one sample: 3.264 ns at 0.25 ns, 2.861
       at 0.5 ns, 3.537 at 1 ns), and ``read_path``'s 30 samples ran at tt only, where the ss_cold sense
       trip and the ff_hot '0' read against 15 leaking cells matter.
     - minor
     - The error was in the delay chain's timing at the 0.25 ns cap (WWL fall 179 ps late against
       0.025 ns). Both decks take a 2 GHz sine step cap over the decode and window: 2 and 4 GHz agree
       within 18 ps, 11 to 22 ps above a 0.0125 ns cap (``doc/failures.rst``), and a 0.5 ns step limit
       outside it, with which every sample ends on the installed ngspice. The old figures were
       optimistic by 0.07 ns (write) and 0.19 ns (read) on the tt means. The same check found the
       ``halfselect`` write trip read up to 11.5 mV high at a 1 ns step at ff_hot; it now takes 0.2 ns.
       ``read_path`` runs its 30 samples at ss_cold and ff_hot too.
     - ``write_time`` at every corner; ``read_path`` rows read_slack_corners and
       read_path_errors_corners; ``halfselect`` write margin at every corner
   * - X5
     - On a fresh clone ``make all`` stopped at ``import gdstk``: only the CI script installed the Python
       packages. The README still named a select_drive row that was gone and said that bsel's driver was
       not sized.
     - minor
     - ``make setup`` (``scripts/setup.sh``), on which every build target depends, installs the missing
       tools and Python packages; the README's timing section gives the select drivers' delays from the
       CI run of 28287ac.
     - The README's main-job command on a fresh clone with an empty HOME

Review of the write pulse against the cell's wiring
---------------------------------------------------

The drawn cell's storage-node wiring (5.05 and 4.90 fF on Q and QB) slowed the write past the write pulse
at ss_cold and sf_cold. The proposed change (the wiring in every leaf subcircuit, an rhigh RC stage that
lengthens the write pulse, and a dip floor 10 to 16 mV lower) was given with the specification to a fresh
reviewer whose only job was to break it. It ran ``rowdec``, ``write_time`` and ``halfselect`` on the
schematic at the sign-off corners and at ss_hot_low and ss_cold_bcs, with 20 mismatch samples where
margins were thin, against the same seeds before the change, and estimated the power from
``write_time``'s supply charge; no whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C0
     - The drawn column wrote too late at ss_cold and sf_cold: its cells carry 5 fF of storage-node wiring
       that the schematic cell lacked, and no bench wrote a drawn cell with the macro's own timing.
     - serious
     - Wiring in every leaf subcircuit; an rhigh RC stage lengthens the write pulse.
     - ``column_write``, ``write_time``
   * - C1
     - With the wiring, the ``halfselect`` write trip on its 0.1 us ramp lagged the cell: at ss_cold over
       20 samples the write margin was 9.07 mV mean, 10.29 mV sigma, mean less 4 sigma -32.1 mV (82.72 and
       7.19 mV without the wiring).
     - serious
     - The ramp takes 1.6 us at a 3.2 ns step, where the trip moves by under 20 mV for each halving of the
       rate (``doc/failures.rst``). At ss_cold, 20 samples: 139.96 mV mean, 7.48 mV sigma.
     - ``halfselect`` write margin rows and goals at every corner
   * - C2
     - The lower dip floor took 10 mV from the column half-select (butterfly figures, with the caveat under
       the README's Results) at sf_cold: mean less 4 sigma 62.4 mV
       (72.7 before), and 40.7 mV with the high side raised by the 30 mV retention-exit overshoot on VBIAS
       that stays open under the ripple budget (20 samples).
     - serious
     - The floor stays at 16 kOhm; the RC stage alone carries the write. sf_cold, 20 samples: 104.39 mV
       mean, 7.92 mV sigma.
     - ``halfselect`` rows at sf_cold; ``signoff/pending`` ripple_budget
   * - C3
     - The sf_cold write margin's mean less 4 sigma fell to 5.2 mV (20 samples).
     - minor
     - The slower ramp of C1: 107.75 mV mean, 8.40 mV sigma at sf_cold.
     - ``halfselect`` write margin goal at sf_cold
   * - C4
     - Comments in the change gave 0.69 RC as 3.0 ns (it is 1.49 ns) and 80 kOhm beside a 40 kOhm resistor,
       and the power estimate of +14 uW at tt left out the leaf wiring: about +21 uW, about 145 uW in all.
     - serious
     - The comments give the measured lengthening. The tt power run gives 153.44 uW (clean-clone CI run
       of 51248ce), over the 150 uW limit: not fixed, the row stands in ``signoff/pending`` (``doc/failures.rst``, Active
       power over its limit with the longer write pulse).
     - ``circuit/row_decoder.spice``; ``make standin BENCH=power``
   * - C5
     - At ss_hot_low the ``rowdec`` bench's RET came 2.8 ns after CLK rise, before WWL0 rose (t_vg 3.21 ns),
       so the RET-during-write case was never exercised there and its measure found nothing.
     - minor
     - RET rises 5 ns after the write's CLK rise, inside WWL at every corner.
     - ``rowdec`` at every corner
   * - C6
     - 1.5x dip divider: half-select with 30 mV VBIAS overshoot, sf_cold, 37.5 mV (was 50.9); pulse end
       17.19 ns at ss_hot_low.
     - serious
     - Divider left out; gating kept, rowdec checks its idle tap in reads.
     - ``halfselect``, ``rowdec``

Review of the CI's cost
-----------------------

The clean-clone CI run of 4d1a059 took 9,539 s, past CI's 120-minute limit. The first cut (KLU in every
whole-macro deck and in the mismatch decks, ``write_time`` at 30 samples a corner) was given with the
specification to a fresh reviewer whose only job was to break it. It read that CI run's logs and the
validation runs, and ran two ``read_path`` samples with KLU; no whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - With the first cut CI still needs 61,700 to 64,600 CPU s, 8,000 to 8,400 s on this machine. The
       locked rows alone need about 51,700 CPU s, so 6,000 s is out of reach here.
     - blocking
     - The RET-during-write run is made at ss_cold and sf_cold, the corners with the least time from
       WWL's fall to retd (``rowdec``), and at ff_hot (K8), and ``ret_wordline_first`` holds WWL under
       0.1 V as retd rises at every corner. CI still does not fit 100 minutes on this machine.
     - the CI run's time and CPU in the README
   * - K2
     - KLU moved the sf_cold access figure from 5.422 to 5.440 ns (3,929 time points against 3,922), so
       "the same figures" held at tt only.
     - minor
     - Taken as the step sequence's rounding, as in the pattern runs. The other 15 short runs gave the
       same figures and points, and the mismatch decks the same figures but for a few last digits
       (``doc/failures.rst``, Cost of the long runs).
     - every run at every corner, with KLU
   * - K3
     - The validation left out ``read_path``, whose deck the cut also changes.
     - serious
     - ``read_path`` ran its 30 samples at each of its three corners with KLU.
     - ``read_path``
   * - K4
     - ``rowdec`` has no ``uic``; with KLU its operating point printed 'singular matrix' at tt, ss_cold
       and ff_hot before gmin stepping found it, and nothing in the run's checks reads that warning.
     - serious
     - ``rowdec`` keeps Sparse.
     - ``rowdec``
   * - K5
     - ``write_time_errors`` listed no corners, so it was judged at tt alone, and the write and row-hold
       errors of the other four corners gated nothing.
     - serious
     - The row lists the five corners (no more runs).
     - ``write_time`` at every corner
   * - K6
     - The drawn column's write slack at sf_cold over ``column_write``'s 20 samples: mean 1.157 ns,
       sigma 0.352 ns, mean less 4 sigma -0.25 ns, where the schematic ``write_time`` gives +0.83 ns.
       No row held it.
     - serious
     - Mean and sigma rows and a mean less 4 sigma goal at ss_cold and sf_cold on the same samples. The
       sf_cold goal is missed and stands in ``signoff/pending``.
     - ``column_write`` at ss_cold and sf_cold
   * - K7
     - Texts left behind: a README section cited from ``signoff/cell.toml`` that did not exist, the
       short runs and mismatch decks said to keep Sparse, and 100 write-time samples in W1.
     - minor
     - Mended with the change.
     - this file, ``doc/failures.rst``, the README

The cut of the RET-during-write run to two corners, with ``ret_wordline_first``, went to a second fresh
reviewer with the same task. It ran ``rowdec`` variants from the decks of that CI run: RET 1.8 ns after
CLK rise at ff_hot, the cell's WAX length on the word-line loads, and row 5 written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K8
     - ``ret_write`` raises RET at fixed times from an early tt timing (1.76, 4.91 and 8.06 ns after CLK
       rise). WWL now rises 1.68 to 2.80 ns and falls 9.51 to 14.21 ns after CLK rise, so at ss_cold
       RET blocks WWL before it rises, the last case is a second mid-pulse one at every corner, and ff_hot
       is the only corner where RET meets a rising WWL. At ff_hot with RET 1.8 ns after CLK rise WWL
       peaked at 0.98 V and the other word held.
     - serious
     - ff_hot stays in the run, and the row gives the times, not the edges. RET at each corner's own WWL
       rise and fall needs the offsets from ``rowdec`` at that corner, which one generated deck can't
       carry; not done yet.
     - ``ret_write`` at ss_cold, sf_cold and ff_hot
   * - K9
     - RET resets the other word's two toggle flops 45 to 68 ps apart when both hold 1, and the
       sequencer's wsel XOR glitches by 0.33 to 0.45 V while WWL is still high. The OR gate and the select
       drivers hold bsel0q under 1.3 mV and wsel0 under 0.27 mV. ``ret_write`` never writes the other
       word, so it can't see this.
     - minor
     - None yet: the glitch stops at the gates; a row on wsel and bsel between RET and retd comes with
       the next change to ``rowdec``.
     - ``rowdec`` prints the selects in every cycle (``sequencer_outputs``)
   * - K10
     - ``rowdec`` loaded each WWL with WAX gates 2.45 um long; the cell's WAX is 3.0 um. With 3.0 um the
       sf_cold margin from WWL's fall to retd drops from 1.368 to 1.319 ns.
     - minor
     - The bench's loads are 3.0 um. The sizing comments in ``circuit/row_decoder.spice`` still say
       2.45 um; the file is left as it is, since every change to its text is checked by a whole CI run.
     - ``rowdec``
   * - K11
     - ``ret_wordline_first`` samples WWL as retd crosses half the supply, so it carries no time margin.
     - minor
     - ``rowdec`` prints the margin (``retd_margin_ns``), 1.32 to 2.01 ns; no limit is set on it yet.
     - ``rowdec``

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
     - ``ret_write`` raises RET at WWL rise, mid-pulse and at WWL fall, then reads the other word of the row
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

Crossings
=========

The sign-off corners pair slow devices with the cold end and fast devices with the hot end. Each block's
shortest bench was also run once, outside CI, at the crossings of the specification's ranges that those
corners leave out. The corners are defined in ``crossings/crossings.toml``, and every run is ``signoff sim
crossings/crossings.toml BENCH --corner NAME --samples 0`` on the schematic, nominal devices. The rows of
rowdec, halfselect and write_time come from runs made on 2026-12-27 on commit 51248ce, with ``-j 1 --out
/tmp/xruns/BENCH.NAME`` added so that no two runs share a folder (neither option changes a figure). The
other rows come from runs made on 2026-12-24 on commit 4f61441. The hs_nm and row SNM figures below are
butterfly figures taken with a forced storage node, whose current moves the cell's VGND during the sweep, so
they are not the margins at the bias (README, Results).

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs (passives against the transistors)
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs (passives against the transistors)

ss at -40 C and 1.08 V is the sign-off corner ss_cold and is not repeated here.

.. list-table:: Results (schematic)
   :header-rows: 1

   * - Bench, figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - rowdec, t_wp / t_rp, ns
     - 12.89 / 5.45
     - 9.28 / 4.34
     - 9.47 / 3.96
     - 9.10 / 3.58
   * - rowdec, CLK rise to pulse end / CLK fall to chain reset, ns (17)
     - 16.67 / 14.83
     - 11.91 / 11.44
     - 12.52 / 11.16
     - 11.22 / 9.27
   * - readout_bench, hold_ok (1)
     - 1 (see below)
     - 1
     - 1
     - 1
   * - loop, phase margin retention / active, degrees (45)
     - 84.6 / 64.8
     - 59.8 / 66.3
     - 81.5 / 60.5
     - 66.4 / 64.6
   * - loop, start-up, us
     - 5.59
     - 4.06
     - 4.49
     - 6.15
   * - vgnd_trim, error / cover, mV (25 / 0)
     - 9.6 / 9.2
     - 17.3 / 9.8
     - 17.4 / 9.2
     - 5.1 / 5.6
   * - halfselect, hs_nm / write margin / row SNM, mV (50 / 0)
     - 187 / 116 / 333
     - 180 / 97 / 276
     - 157 / 125 / 328
     - 218 / 108 / 330
   * - write_time, slack, ns (0); errors (0)
     - 5.04; 0
     - 3.82; 0
     - 2.04; 0
     - 3.23; 0
   * - read_path, slack, ns (0); errors
     - 4.57; 0
     - 3.86; 0
     - 3.06; 0
     - 3.26; 0

Every block works at every one of these four crossings. One run failed first: ``readout_bench`` at
ss_hot_low stopped with 'Timestep too small' at exactly its stop time (40 ns, node ``vdd#branch``), so it
gave no figure. Its run now ends at 41 ns, 1 ns past its last measure, and gives hold_ok = 1 with a 0.25 ns
register delay.

Against the runs of 4f61441, the rowdec, halfselect and write_time figures move with the blocks of 51248ce.
The write pulse (t_wp) is 1.6 to 3.3 ns longer; the row decoder's write-pulse chain now has an rhigh RC
stage. The write-driver pulse ends 16.67 ns after CLK rise at ss_hot_low, 0.33 ns inside its limit of 17 ns.
The halfselect bench now reads the write trip on a ramp over 1.6 us in place of 0.1 us, which the cell with
its storage-node wiring can follow, and the write margin reads 23 to 63 mV higher; hs_nm and the row SNM are
within 1 mV of the earlier runs. The write slack is 0.35 to 0.88 ns smaller at ss_hot_low, ff_hot_low and
ss_cold_bcs and 0.07 ns larger at ff_hot_wcs, with a WWL pulse of 9.1 to 12.9 ns in these runs.

``column_write``, the drawn column's write bench, was not run at these corners. ``crossings/crossings.toml``
has neither the bench nor the drawn column's ``[[cell]]`` entry, and ``signoff sim`` stops with "there is no
bench column_write". Its rows run at the sign-off corners of ``signoff/cell.toml``.

The rowdec bench writes in separate cycles, so two back-to-back writes at ss_hot_low were not run as a block
bench; the whole-macro checkerboard writes 32 words back to back at the sign-off corners only.

Supply splits
-------------

VDDM feeds the cells, the precharge and write drivers, the VGND switches and the bias generator. VDDP feeds
the sequencer, the row decoder with its word-line drivers, the sense latches and the readout. From VDDP to
VDDM cross WWL and RWL (into the cells), wsel, wpulse, din and rwin (into the write drivers and the RBL
precharge), bsel (into the VGND switches) and act (into the bias generator). RBL, precharged to VDDM,
crosses the other way into the sense latch's PMOS input, whose source is VDDP.

Parameter scheme
~~~~~~~~~~~~~~~~

``vdd`` stays the corner's supply and is VDDM. Each block deck that holds VDDP or a signal from it declares
``.param vddp_v = {vdd}`` and drives VDDP, and the inputs that come from VDDP logic, from ``{vddp_v}``. A
corner sets the parameter with ``params = {vddp_v = ...}``. signoff writes a corner's parameters into the
header and again after the deck, just before ``.end`` (seen in each run's ``run.sp``), so the corner's
value wins over the deck's default, and ``--at vddp_v=...`` sweeps it the same way. With no such parameter,
as at every sign-off corner and at the four crossings above, VDDP equals VDDM. The command benches get it
as ``SIGNOFF_VDDP_V``: ``bharm/trim.py`` sets act's high level from it, and ``bharm/macro.py`` repeats the
header's ``.param`` lines before the deck's ``.end``, as signoff does for a deck, so that the default in
``write_time.sp`` does not hide the corner's value.

The decks that changed:

- ``rowdec`` and ``readout_bench``: these blocks are on VDDP alone, so the supply and every input move to
  ``{vddp_v}``.
- ``loop``: act.
- ``halfselect``: WWL, wsel, wpulse, din, bsel and act. The trim at 1.2 V moves both supplies as before,
  then returns each one to its own level.
- ``read_path`` and ``write_time``: VDDP, CLK, the word selects and the address and data levels. The cells'
  initial states stay at VDDM.

``write_time`` also prints two new figures, which no row judges: ``row_hold_errors``, the cells of the other
word of row 15 that lose their data while WWL is high and their VGND is at VSS (7 cells), and
``row_hold_min_mv``, the smallest gap between the storage nodes of two of them from CLK rise on.

These decks did not change. ``hold_snm`` is on VDDM alone, in retention with the word lines at VSS.
``column_rw`` gets its corners from the locked ``signoff/column.limits.toml``, so there is no split corner to
run it at. Its blocks run at the splits in ``read_path`` and ``write_time``. The whole-macro decks still
feed both supplies from ``{vdd}``.

CI results stay the same. Each changed bench was run at tt in ``signoff/bharm.toml`` before and after the
change, with ``signoff sim signoff/bharm.toml BENCH --corner tt --samples 0`` for rowdec, readout_bench,
loop, vgnd_trim, halfselect, read_path and write_time. Both runs printed the same figures to the last digit
(for example, rowdec: t_wp 6.295 ns, pulse_end 8.399 ns, cke_reset 9.457 ns; halfselect: hs_nm 175.87 mV,
write margin 124.83 mV). write_time also printed its two new figures: row_hold_errors = 0 and
row_hold_min_mv = 919.78. ``python3 -m pytest -q tests`` gives 85 passed: the 81 tests from before and four
new tests of the parameter in ``bharm/trim.py`` and ``bharm/macro.py``.

Corners
~~~~~~~

The four sign-off device corners other than tt, with their temperatures and passives, each at both splits.
These corners are in ``crossings/crossings.toml``.

.. list-table:: Supply-split corners
   :header-rows: 1

   * - Name
     - Devices, temperature, passives
     - VDDM (vdd)
     - VDDP (vddp_v)
   * - ss_cold_vddp_low
     - ss, -40 C, wcs
     - 1.32 V
     - 1.08 V
   * - ss_cold_vddp_high
     - ss, -40 C, wcs
     - 1.08 V
     - 1.32 V
   * - ff_hot_vddp_low
     - ff, 85 C, bcs
     - 1.32 V
     - 1.08 V
   * - ff_hot_vddp_high
     - ff, 85 C, bcs
     - 1.08 V
     - 1.32 V
   * - sf_cold_vddp_low
     - sf, -40 C, bcs
     - 1.32 V
     - 1.08 V
   * - sf_cold_vddp_high
     - sf, -40 C, bcs
     - 1.08 V
     - 1.32 V
   * - fs_hot_vddp_low
     - fs, 85 C, wcs
     - 1.32 V
     - 1.08 V
   * - fs_hot_vddp_high
     - fs, 85 C, wcs
     - 1.08 V
     - 1.32 V

Where each split should hurt most:

- VDDP low, VDDM high: WWL at 1.08 V drives the write access transistor against pull-ups at 1.32 V. The
  write drivers' select inputs arrive at 1.08 V at gates on 1.32 V. The dip floor, 0.56 VDDM + 0.44 Vgs,
  rises with VDDM. So the write suffers most: the static margin at ff_hot, whose VDDM and floor are already
  high, and the write time at the slow-NMOS corners ss_cold and sf_cold. RBL, precharged to 1.32 V, sits
  0.24 V above the sense PMOS's source, so a '0' read has further to pull it. That read suffers most at the
  slow-PMOS corners ss_cold and fs_hot.
- VDDP high, VDDM low: WWL at 1.32 V on cells at 1.08 V cuts the row half-select (the other word of a
  written row), most at the cold corners ss_cold and sf_cold, which have the least half-select margin at
  sign-off. RBL's 1.08 V precharge leaves the sense latch's PMOS input only 0.24 V from turning on, which
  threatens a '1' read against the leakage of the hot, fast corners ff_hot and fs_hot.

Results
~~~~~~~

Every run is ``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0``, made on 2026-12-25
on commit 0e72c7a, on the schematic with nominal devices. The write_time runs add ``-j 1 --out
build/signoff/wt2.NAME`` so that no two runs share a folder; neither option changes a figure. The figures
come from the runs' own output or logs (``run.log``, ``command.log``, ``macro.log``). Limits are in
brackets. The rowdec and readout_bench limits come from ``signoff/periphery.toml``; the loop, vgnd_trim and
hs_nm limits from ``signoff/bharm.limits.toml``; the write margin, write_time and read_path limits from
``signoff/cell.toml``. rowdec and readout_bench are on VDDP alone, so their
figures are those of a single supply at VDDP.

.. list-table:: VDDM 1.32 V, VDDP 1.08 V (schematic, nominal devices)
   :header-rows: 1

   * - Bench, figure
     - ss_cold_vddp_low
     - ff_hot_vddp_low
     - sf_cold_vddp_low
     - fs_hot_vddp_low
   * - rowdec, t_wp / t_rp, ns
     - 6.87 / 4.04
     - 7.65 / 4.36
     - 6.20 / 3.60
     - 8.22 / 4.76
   * - rowdec, CLK rise to pulse end / CLK fall to chain reset, ns (17)
     - 9.5 / 10.4
     - 10.0 / 11.0
     - 8.4 / 9.2
     - 11.0 / 12.6
   * - readout_bench, hold_ok (1); register delay fall / rise, ns
     - 1; 0.25 / 0.31
     - 1; 0.15 / 0.20
     - 1; 0.19 / 0.24
     - 1; 0.21 / 0.26
   * - loop, phase margin retention / active, degrees (45)
     - 82.2 / 61.8
     - 56.8 / 64.9
     - 81.7 / 61.5
     - 75.9 / 64.4
   * - loop, start-up, us
     - 6.35
     - 4.24
     - 5.08
     - 6.05
   * - vgnd_trim, error / cover, mV (25 / 0)
     - 8.7 / 9.2
     - 18.0 / 9.8
     - 18.3 / 9.3
     - 7.0 / 7.5
   * - halfselect, hs_nm / row SNM, mV (50)
     - 137 / 538
     - 240 / 376
     - 126 / 527
     - 230 / 382
   * - halfselect, dip floor / write trip / write margin, mV (margin 0)
     - 1046 / 1038 / **-8.3**
     - 1022 / 984 / **-38.1**
     - 1055 / 1018 / **-37.0**
     - 1010 / 1038 / 27.7
   * - write_time, slack, ns (0); write errors (0)
     - 0.10; 0
     - **no figure; 1** (see below)
     - **no figure; 2** (see below)
     - 3.60; 0
   * - write_time, row_hold_errors; row_hold_min_mv
     - 0; 1149
     - 0; 1119
     - 0; 1145
     - 0; 1105
   * - read_path, slack, ns (0); errors (0); RBL of the '1' read, mV
     - 2.96; 0; 1318
     - 3.72; 0; 1314
     - 2.88; 0; 1316
     - 3.97; 0; 1315

.. list-table:: VDDM 1.08 V, VDDP 1.32 V (schematic, nominal devices)
   :header-rows: 1

   * - Bench, figure
     - ss_cold_vddp_high
     - ff_hot_vddp_high
     - sf_cold_vddp_high
     - fs_hot_vddp_high
   * - rowdec, t_wp / t_rp, ns
     - 5.10 / 2.97
     - 6.35 / 3.60
     - 4.80 / 2.76
     - 6.62 / 3.80
   * - rowdec, CLK rise to pulse end / CLK fall to chain reset, ns (17)
     - 6.9 / 7.6
     - 8.2 / 8.9
     - 6.4 / 7.1
     - 8.7 / 9.7
   * - readout_bench, hold_ok (1); register delay fall / rise, ns
     - 1; 0.17 / 0.20
     - 1; 0.12 / 0.14
     - 1; 0.13 / 0.16
     - 1; 0.15 / 0.18
   * - loop, phase margin retention / active, degrees (45)
     - 79.1 / 59.1
     - 59.8 / 66.3
     - 81.7 / 62.2
     - 77.7 / 64.6
   * - loop, start-up, us
     - 7.47
     - 4.06
     - 4.70
     - 5.48
   * - vgnd_trim, error / cover, mV (25 / 0)
     - 9.6 / 9.2
     - 17.3 / 9.8
     - 17.6 / 9.3
     - 7.9 / 7.5
   * - halfselect, hs_nm / row SNM, mV (50)
     - **0.37** / 0.37
     - 180 / 200
     - **46.2** / 46.2
     - 123 / 123
   * - halfselect, dip floor / write trip / write margin, mV (margin 0)
     - 898 / 1070 / 172
     - 869 / 1004 / 135
     - 903 / 1068 / 165
     - 861 / 1050 / 189
   * - write_time, slack, ns (0); write errors (0)
     - 2.72; 0
     - 4.09; 0
     - 2.97; 0
     - 4.35; 0
   * - write_time, row_hold_errors; row_hold_min_mv
     - 0; **52**
     - 0; 650
     - 0; 645
     - 0; 580
   * - read_path, slack, ns (0); errors (0); RBL of the '1' read, mV
     - 2.35; 0; 1077
     - 3.27; 0; 1074
     - 2.25; 0; 1072
     - 3.32; 0; 1074

The row decoder, the readout, the bias generator's loop and trim, and the read path work at every split
and meet their limits. The sense latch holds a '1' read with RBL at 1.07 V under a 1.32 V VDDP. Two
mechanisms fail, both in the cell against its word line. The circuit was not changed.

Write with VDDP low
~~~~~~~~~~~~~~~~~~~

With VDDM at 1.32 V and VDDP at 1.08 V, the dip floor is higher than the write trip at ss_cold, ff_hot and
sf_cold. The static write margin is -8.3, -38.1 and -37.0 mV, against the write_margin_mean rows' limit of
at least 0.

The dynamic write fails at two corners:

- ff_hot_vddp_low: the '1' write never crosses. The '0' write crosses 0.31 ns after WWL falls and finishes
  on the tail of the bit-line dip.
- sf_cold_vddp_low: neither write crosses.

Each of these runs exits with an error: the crossing measures that the slack needs fail, so signoff gets no
figure. From their ``macro.log``: ff_hot_vddp_low has write_errors = 1 and write_slack_zero_ns = -0.311 with
a 7.72 ns WWL pulse; sf_cold_vddp_low has write_errors = 2 with a 6.25 ns WWL pulse. At ss_cold_vddp_low
both writes complete, with 0.10 ns of slack. That is under the 0.75 ns that four sigmas take in the CI run of
e382b61 at ss_cold (sigma 0.187 ns, 100 samples), so the write_time_m4s_ss_cold goal would not hold there.

Sweeping VDDP at VDDM 1.32 V shows where this fails. The commands were ``signoff sim -j 1 --out
build/signoff/sweep.BENCH.NAME crossings/crossings.toml BENCH --corner NAME --samples 0 --at
vddp_v=1.14,1.2,1.26,1.32``, for halfselect and write_time at ss_cold_vddp_low, ff_hot_vddp_low and
sf_cold_vddp_low. The 1.08 V column comes from the runs above.

.. list-table:: Write against VDDP at VDDM 1.32 V: write margin, mV / write slack, ns (schematic, nominal)
   :header-rows: 1

   * - VDDP
     - ss_cold
     - ff_hot
     - sf_cold
   * - 1.08 V
     - -8.3 / 0.10
     - -38.1 / fails
     - -37.0 / fails
   * - 1.14 V
     - 38.6 / 1.66
     - -6.1 / 1.92
     - -0.2 / 1.08
   * - 1.20 V
     - 80.8 / 2.13
     - 14.8 / 2.74
     - 40.1 / 1.99
   * - 1.26 V
     - 120.2 / 2.38
     - 35.2 / 3.14
     - 76.7 / 2.29
   * - 1.32 V
     - 157.3 / 2.48
     - 55.2 / 3.28
     - 112.9 / 2.58

Row half-select with VDDP high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With VDDM at 1.08 V and VDDP at 1.32 V, the row SNM, and with it hs_nm, falls to 0.37 mV at ss_cold and
46.2 mV at sf_cold. The hs_mean_ss_cold and hs_mean_sf_cold rows of ``signoff/bharm.limits.toml`` require at
least 50 mV. At ss_cold the butterfly (``row_qb.txt``) shows why: with Q forced to 0, QB reaches only
0.47 V, because the write access transistor, driven at 1.32 V, pulls the high node to the middle of the
cell's supply. In the write_time run at ss_cold_vddp_high, the seven half-selected cells keep their data
through the 5.0 ns WWL pulse (row_hold_errors = 0) with nominal devices. Their storage nodes, though, come
within 52 mV of each other, against 838 mV with both supplies at 1.08 V. Sweeps:
``signoff sim -j 1 --out build/signoff/sweep.BENCH.NAME crossings/crossings.toml BENCH --corner NAME
--samples 0 --at vddp_v=1.08,1.14,1.2,1.26``, for halfselect at ss_cold_vddp_high and sf_cold_vddp_high and
for write_time at ss_cold_vddp_high. The 1.32 V row comes from the runs above.

.. list-table:: Row half-select against VDDP at VDDM 1.08 V (schematic, nominal)
   :header-rows: 1

   * - VDDP
     - ss_cold, row SNM, mV
     - ss_cold, row_hold_min_mv
     - sf_cold, row SNM, mV
   * - 1.08 V
     - 326.7
     - 838
     - 387.4
   * - 1.14 V
     - 141.6
     - 787
     - 325.2
   * - 1.20 V
     - 19.0
     - 713
     - 197.2
   * - 1.26 V
     - 5.5
     - 550
     - 80.2
   * - 1.32 V
     - 0.37
     - 52
     - 46.2

On the schematic with nominal devices, the static write margin holds at every device corner with VDDP up
to 0.12 V below VDDM, but not at 0.18 V below (ff_hot and sf_cold). The dynamic write works at 0.18 V below
VDDM at every swept corner, and fails at 0.24 V below (ff_hot and sf_cold). The row half-select keeps 50 mV at every corner with VDDP up to 0.06 V above
VDDM, but not at 0.12 V above (ss_cold). These are single nominal runs. The sign-off rows take the mean less
four sigmas over 100 mismatch samples, which narrows both windows. The specification lets each supply lie
anywhere from 1.08 to 1.32 V, and the macro does not meet it with the supplies 0.24 V apart in either
direction. ``crossing_supplies`` stays in ``signoff/pending`` with this reason.

Largest split
~~~~~~~~~~~~~

VDDM and VDDP are one supply on two pins; they are brought out apart only so that the array's retention
current can be measured on its own. These runs find the largest split between the two pins at which every
block run still holds, in both directions, at the ss_cold, ff_hot and sf_cold device corners (their
devices, temperature and passives as in ``signoff/bharm.limits.toml``).

For a split of S mV, ``NAME_splitS_vddp_low`` has VDDM (vdd) at 1.32 V and VDDP (vddp_v) at 1.32 V less
the split, and ``NAME_splitS_vddp_high`` has VDDM at 1.08 V and VDDP at 1.08 V plus the split. NAME is
ss_cold (ss, -40 C, wcs), ff_hot (ff, 85 C, bcs) or sf_cold (sf, -40 C, bcs). These corners are at the end of
``crossings/crossings.toml``. The split240 corners have the same settings as the ``NAME_vddp_low`` and
``NAME_vddp_high`` corners above.

Every run is on the schematic with nominal devices, with the command in the table. The 0.09 V rows of
rowdec, halfselect and write_time come from runs made on 2026-12-27 on commit 51248ce, each with ``--out
/tmp/xruns/BENCH.NAME`` added. Every other row comes from a run made on 2026-12-25 in a clone of commit
be10fab ("Block benches carry the array's extracted wire loads"), each with ``--out
build/signoff/h.BENCH.NAME`` added; ``benches/``, ``bharm/`` and ``circuit/`` are the same at 59ee09f, so
those figures stand for it. The ``--out`` option only keeps two runs out of one folder and changes no
figure. The write_time runs of be10fab take 10 mV of ripple below the low bias (``RIPPLE_V`` in
``bharm/macro.py``), those of 51248ce take 40 mV. The halfselect runs of be10fab read the write trip on a
ramp over 0.1 us, those of 51248ce on a ramp over 1.6 us. The figures come from each run's output line, from
``run.log`` for rowdec, and from ``macro.log`` for the two write_time runs that end with an error. The
limits are those of the rows in ``signoff/bharm.limits.toml``, ``signoff/cell.toml`` and
``signoff/periphery.toml``, in brackets. They are judged on one nominal run, not on the rows' statistic over
mismatch samples.

The order of the search: halfselect and write_time, in both directions at the three corners, at
0.24, 0.12 and 0.06 V, then 0.09, 0.03 and 0.10 V, and at 0.18 V with VDDP low only. Then rowdec,
readout_bench, read_path, loop and vgnd_trim at 0.09 V. hold_snm was not run: it is on VDDM alone, with
the word lines at VSS, and does not take vddp_v.

.. csv-table:: Supply splits at ss_cold, ff_hot and sf_cold (schematic, nominal devices; commit 51248ce for the 0.09 V rows of rowdec, halfselect and write_time, be10fab for the others)
   :header: "Split", "Direction", "Corner", "Bench", "Figure (schematic; limit in brackets)", "Result", "Command"
   :widths: 6, 14, 7, 9, 26, 12, 26

   "0.24 V", "VDDP low: VDDP 1.08 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin -8.3 mV (0)", "fails: write margin below 0", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split240_vddp_low -j 1 --samples 0``"
   "0.24 V", "VDDP low: VDDP 1.08 V, VDDM 1.32 V", "ss_cold", "write_time", "slack -0.20 ns (0); write errors 0 (0)", "fails: slack below 0", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split240_vddp_low -j 1 --samples 0``"
   "0.24 V", "VDDP low: VDDP 1.08 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.65 mV (50); write margin -38.1 mV (0)", "fails: write margin below 0", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split240_vddp_low -j 1 --samples 0``"
   "0.24 V", "VDDP low: VDDP 1.08 V, VDDM 1.32 V", "ff_hot", "write_time", "no slack (a write does not cross); write errors 1 (0)", "fails: write fails", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split240_vddp_low -j 1 --samples 0``"
   "0.24 V", "VDDP low: VDDP 1.08 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin -37.0 mV (0)", "fails: write margin below 0", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split240_vddp_low -j 1 --samples 0``"
   "0.24 V", "VDDP low: VDDP 1.08 V, VDDM 1.32 V", "sf_cold", "write_time", "no slack (a write does not cross); write errors 2 (0)", "fails: write fails", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split240_vddp_low -j 1 --samples 0``"
   "0.24 V", "VDDP high: VDDP 1.32 V, VDDM 1.08 V", "ss_cold", "halfselect", "hs_nm 0.37 mV (50); write margin 171.9 mV (0)", "fails: hs_nm under 50 mV", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split240_vddp_high -j 1 --samples 0``"
   "0.24 V", "VDDP high: VDDP 1.32 V, VDDM 1.08 V", "ss_cold", "write_time", "slack 2.35 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split240_vddp_high -j 1 --samples 0``"
   "0.24 V", "VDDP high: VDDP 1.32 V, VDDM 1.08 V", "ff_hot", "halfselect", "hs_nm 180.31 mV (50); write margin 135.3 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split240_vddp_high -j 1 --samples 0``"
   "0.24 V", "VDDP high: VDDP 1.32 V, VDDM 1.08 V", "ff_hot", "write_time", "slack 4.03 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split240_vddp_high -j 1 --samples 0``"
   "0.24 V", "VDDP high: VDDP 1.32 V, VDDM 1.08 V", "sf_cold", "halfselect", "hs_nm 46.18 mV (50); write margin 165.3 mV (0)", "fails: hs_nm under 50 mV", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split240_vddp_high -j 1 --samples 0``"
   "0.24 V", "VDDP high: VDDP 1.32 V, VDDM 1.08 V", "sf_cold", "write_time", "slack 2.70 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split240_vddp_high -j 1 --samples 0``"
   "0.18 V", "VDDP low: VDDP 1.14 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin 38.6 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split180_vddp_low -j 1 --samples 0``"
   "0.18 V", "VDDP low: VDDP 1.14 V, VDDM 1.32 V", "ss_cold", "write_time", "slack 1.19 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split180_vddp_low -j 1 --samples 0``"
   "0.18 V", "VDDP low: VDDP 1.14 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.60 mV (50); write margin -6.1 mV (0)", "fails: write margin below 0", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split180_vddp_low -j 1 --samples 0``"
   "0.18 V", "VDDP low: VDDP 1.14 V, VDDM 1.32 V", "ff_hot", "write_time", "slack 1.71 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split180_vddp_low -j 1 --samples 0``"
   "0.18 V", "VDDP low: VDDP 1.14 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin -0.2 mV (0)", "fails: write margin below 0", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split180_vddp_low -j 1 --samples 0``"
   "0.18 V", "VDDP low: VDDP 1.14 V, VDDM 1.32 V", "sf_cold", "write_time", "slack 0.85 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split180_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP low: VDDP 1.20 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin 80.8 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split120_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP low: VDDP 1.20 V, VDDM 1.32 V", "ss_cold", "write_time", "slack 1.91 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split120_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP low: VDDP 1.20 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.59 mV (50); write margin 14.8 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split120_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP low: VDDP 1.20 V, VDDM 1.32 V", "ff_hot", "write_time", "slack 2.62 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split120_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP low: VDDP 1.20 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin 40.1 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split120_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP low: VDDP 1.20 V, VDDM 1.32 V", "sf_cold", "write_time", "slack 1.78 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split120_vddp_low -j 1 --samples 0``"
   "0.12 V", "VDDP high: VDDP 1.20 V, VDDM 1.08 V", "ss_cold", "halfselect", "hs_nm 18.98 mV (50); write margin 156.3 mV (0)", "fails: hs_nm under 50 mV", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split120_vddp_high -j 1 --samples 0``"
   "0.12 V", "VDDP high: VDDP 1.20 V, VDDM 1.08 V", "ss_cold", "write_time", "slack 2.33 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split120_vddp_high -j 1 --samples 0``"
   "0.12 V", "VDDP high: VDDP 1.20 V, VDDM 1.08 V", "ff_hot", "halfselect", "hs_nm 180.31 mV (50); write margin 105.1 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split120_vddp_high -j 1 --samples 0``"
   "0.12 V", "VDDP high: VDDP 1.20 V, VDDM 1.08 V", "ff_hot", "write_time", "slack 4.12 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split120_vddp_high -j 1 --samples 0``"
   "0.12 V", "VDDP high: VDDP 1.20 V, VDDM 1.08 V", "sf_cold", "halfselect", "hs_nm 114.11 mV (50); write margin 139.9 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split120_vddp_high -j 1 --samples 0``"
   "0.12 V", "VDDP high: VDDP 1.20 V, VDDM 1.08 V", "sf_cold", "write_time", "slack 2.69 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split120_vddp_high -j 1 --samples 0``"
   "0.10 V", "VDDP low: VDDP 1.22 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin 94.7 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split100_vddp_low -j 1 --samples 0``"
   "0.10 V", "VDDP low: VDDP 1.22 V, VDDM 1.32 V", "ss_cold", "write_time", "slack 1.93 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split100_vddp_low -j 1 --samples 0``"
   "0.10 V", "VDDP low: VDDP 1.22 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.58 mV (50); write margin 24.4 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split100_vddp_low -j 1 --samples 0``"
   "0.10 V", "VDDP low: VDDP 1.22 V, VDDM 1.32 V", "ff_hot", "write_time", "slack 2.69 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split100_vddp_low -j 1 --samples 0``"
   "0.10 V", "VDDP low: VDDP 1.22 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin 51.7 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split100_vddp_low -j 1 --samples 0``"
   "0.10 V", "VDDP low: VDDP 1.22 V, VDDM 1.32 V", "sf_cold", "write_time", "slack 1.97 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split100_vddp_low -j 1 --samples 0``"
   "0.10 V", "VDDP high: VDDP 1.18 V, VDDM 1.08 V", "ss_cold", "halfselect", "hs_nm 35.28 mV (50); write margin 150.4 mV (0)", "fails: hs_nm under 50 mV", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split100_vddp_high -j 1 --samples 0``"
   "0.10 V", "VDDP high: VDDP 1.18 V, VDDM 1.08 V", "ss_cold", "write_time", "slack 2.26 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split100_vddp_high -j 1 --samples 0``"
   "0.10 V", "VDDP high: VDDP 1.18 V, VDDM 1.08 V", "ff_hot", "halfselect", "hs_nm 180.31 mV (50); write margin 99.2 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split100_vddp_high -j 1 --samples 0``"
   "0.10 V", "VDDP high: VDDP 1.18 V, VDDM 1.08 V", "ff_hot", "write_time", "slack 4.12 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split100_vddp_high -j 1 --samples 0``"
   "0.10 V", "VDDP high: VDDP 1.18 V, VDDM 1.08 V", "sf_cold", "halfselect", "hs_nm 114.11 mV (50); write margin 128.5 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split100_vddp_high -j 1 --samples 0``"
   "0.10 V", "VDDP high: VDDP 1.18 V, VDDM 1.08 V", "sf_cold", "write_time", "slack 2.69 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split100_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin 137.9 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "write_time", "slack 3.19 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "rowdec", "pulse end 11.96 / chain reset 8.97 ns (17)", "holds", "``signoff sim crossings/crossings.toml rowdec --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "readout_bench", "hold_ok 1 (1)", "holds", "``signoff sim crossings/crossings.toml readout_bench --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "read_path", "slack 2.20 ns (0); errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml read_path --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "loop", "phase margin retention 82.2 / active 61.5 deg (45)", "holds", "``signoff sim crossings/crossings.toml loop --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ss_cold", "vgnd_trim", "error 8.7 mV (25); cover 9.2 mV (0)", "holds", "``signoff sim crossings/crossings.toml vgnd_trim --corner ss_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.58 mV (50); write margin 51.8 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "write_time", "slack 1.63 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "rowdec", "pulse end 10.52 / chain reset 9.91 ns (17)", "holds", "``signoff sim crossings/crossings.toml rowdec --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "readout_bench", "hold_ok 1 (1)", "holds", "``signoff sim crossings/crossings.toml readout_bench --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "read_path", "slack 3.01 ns (0); errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml read_path --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "loop", "phase margin retention 56.8 / active 64.9 deg (45)", "holds", "``signoff sim crossings/crossings.toml loop --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "ff_hot", "vgnd_trim", "error 18.0 mV (25); cover 9.8 mV (0)", "holds", "``signoff sim crossings/crossings.toml vgnd_trim --corner ff_hot_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin 89.5 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "write_time", "slack 2.07 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "rowdec", "pulse end 9.43 / chain reset 8.10 ns (17)", "holds", "``signoff sim crossings/crossings.toml rowdec --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "readout_bench", "hold_ok 1 (1)", "holds", "``signoff sim crossings/crossings.toml readout_bench --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "read_path", "slack 2.20 ns (0); errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml read_path --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "loop", "phase margin retention 81.7 / active 61.5 deg (45)", "holds", "``signoff sim crossings/crossings.toml loop --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP low: VDDP 1.23 V, VDDM 1.32 V", "sf_cold", "vgnd_trim", "error 18.3 mV (25); cover 9.3 mV (0)", "holds", "``signoff sim crossings/crossings.toml vgnd_trim --corner sf_cold_split90_vddp_low -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "halfselect", "hs_nm 58.68 mV (50); write margin 175.0 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "write_time", "slack 4.00 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "rowdec", "pulse end 12.80 / chain reset 9.75 ns (17)", "holds", "``signoff sim crossings/crossings.toml rowdec --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "readout_bench", "hold_ok 1 (1)", "holds", "``signoff sim crossings/crossings.toml readout_bench --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "read_path", "slack 2.03 ns (0); errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml read_path --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "loop", "phase margin retention 79.1 / active 59.1 deg (45)", "holds", "``signoff sim crossings/crossings.toml loop --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ss_cold", "vgnd_trim", "error 9.6 mV (25); cover 9.2 mV (0)", "holds", "``signoff sim crossings/crossings.toml vgnd_trim --corner ss_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "halfselect", "hs_nm 180.31 mV (50); write margin 127.3 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "write_time", "slack 4.11 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "rowdec", "pulse end 11.01 / chain reset 10.45 ns (17)", "holds", "``signoff sim crossings/crossings.toml rowdec --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "readout_bench", "hold_ok 1 (1)", "holds", "``signoff sim crossings/crossings.toml readout_bench --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "read_path", "slack 3.51 ns (0); errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml read_path --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "loop", "phase margin retention 59.8 / active 66.3 deg (45)", "holds", "``signoff sim crossings/crossings.toml loop --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "ff_hot", "vgnd_trim", "error 17.3 mV (25); cover 9.8 mV (0)", "holds", "``signoff sim crossings/crossings.toml vgnd_trim --corner ff_hot_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "halfselect", "hs_nm 114.11 mV (50); write margin 165.5 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "write_time", "slack 3.20 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "rowdec", "pulse end 10.01 / chain reset 8.68 ns (17)", "holds", "``signoff sim crossings/crossings.toml rowdec --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "readout_bench", "hold_ok 1 (1)", "holds", "``signoff sim crossings/crossings.toml readout_bench --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "read_path", "slack 2.29 ns (0); errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml read_path --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "loop", "phase margin retention 81.7 / active 62.2 deg (45)", "holds", "``signoff sim crossings/crossings.toml loop --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.09 V", "VDDP high: VDDP 1.17 V, VDDM 1.08 V", "sf_cold", "vgnd_trim", "error 17.6 mV (25); cover 9.3 mV (0)", "holds", "``signoff sim crossings/crossings.toml vgnd_trim --corner sf_cold_split90_vddp_high -j 1 --samples 0``"
   "0.06 V", "VDDP low: VDDP 1.26 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin 120.2 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split60_vddp_low -j 1 --samples 0``"
   "0.06 V", "VDDP low: VDDP 1.26 V, VDDM 1.32 V", "ss_cold", "write_time", "slack 2.11 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split60_vddp_low -j 1 --samples 0``"
   "0.06 V", "VDDP low: VDDP 1.26 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.58 mV (50); write margin 35.2 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split60_vddp_low -j 1 --samples 0``"
   "0.06 V", "VDDP low: VDDP 1.26 V, VDDM 1.32 V", "ff_hot", "write_time", "slack 2.89 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split60_vddp_low -j 1 --samples 0``"
   "0.06 V", "VDDP low: VDDP 1.26 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin 76.7 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split60_vddp_low -j 1 --samples 0``"
   "0.06 V", "VDDP low: VDDP 1.26 V, VDDM 1.32 V", "sf_cold", "write_time", "slack 2.13 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split60_vddp_low -j 1 --samples 0``"
   "0.06 V", "VDDP high: VDDP 1.14 V, VDDM 1.08 V", "ss_cold", "halfselect", "hs_nm 138.48 mV (50); write margin 128.9 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split60_vddp_high -j 1 --samples 0``"
   "0.06 V", "VDDP high: VDDP 1.14 V, VDDM 1.08 V", "ss_cold", "write_time", "slack 2.19 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split60_vddp_high -j 1 --samples 0``"
   "0.06 V", "VDDP high: VDDP 1.14 V, VDDM 1.08 V", "ff_hot", "halfselect", "hs_nm 180.31 mV (50); write margin 87.0 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split60_vddp_high -j 1 --samples 0``"
   "0.06 V", "VDDP high: VDDP 1.14 V, VDDM 1.08 V", "ff_hot", "write_time", "slack 4.23 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split60_vddp_high -j 1 --samples 0``"
   "0.06 V", "VDDP high: VDDP 1.14 V, VDDM 1.08 V", "sf_cold", "halfselect", "hs_nm 114.11 mV (50); write margin 102.4 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split60_vddp_high -j 1 --samples 0``"
   "0.06 V", "VDDP high: VDDP 1.14 V, VDDM 1.08 V", "sf_cold", "write_time", "slack 2.60 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split60_vddp_high -j 1 --samples 0``"
   "0.03 V", "VDDP low: VDDP 1.29 V, VDDM 1.32 V", "ss_cold", "halfselect", "hs_nm 136.93 mV (50); write margin 139.1 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split30_vddp_low -j 1 --samples 0``"
   "0.03 V", "VDDP low: VDDP 1.29 V, VDDM 1.32 V", "ss_cold", "write_time", "slack 2.13 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split30_vddp_low -j 1 --samples 0``"
   "0.03 V", "VDDP low: VDDP 1.29 V, VDDM 1.32 V", "ff_hot", "halfselect", "hs_nm 239.58 mV (50); write margin 41.2 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split30_vddp_low -j 1 --samples 0``"
   "0.03 V", "VDDP low: VDDP 1.29 V, VDDM 1.32 V", "ff_hot", "write_time", "slack 2.95 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split30_vddp_low -j 1 --samples 0``"
   "0.03 V", "VDDP low: VDDP 1.29 V, VDDM 1.32 V", "sf_cold", "halfselect", "hs_nm 125.97 mV (50); write margin 95.4 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split30_vddp_low -j 1 --samples 0``"
   "0.03 V", "VDDP low: VDDP 1.29 V, VDDM 1.32 V", "sf_cold", "write_time", "slack 2.21 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split30_vddp_low -j 1 --samples 0``"
   "0.03 V", "VDDP high: VDDP 1.11 V, VDDM 1.08 V", "ss_cold", "halfselect", "hs_nm 138.48 mV (50); write margin 103.8 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ss_cold_split30_vddp_high -j 1 --samples 0``"
   "0.03 V", "VDDP high: VDDP 1.11 V, VDDM 1.08 V", "ss_cold", "write_time", "slack 2.12 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ss_cold_split30_vddp_high -j 1 --samples 0``"
   "0.03 V", "VDDP high: VDDP 1.11 V, VDDM 1.08 V", "ff_hot", "halfselect", "hs_nm 180.31 mV (50); write margin 76.1 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner ff_hot_split30_vddp_high -j 1 --samples 0``"
   "0.03 V", "VDDP high: VDDP 1.11 V, VDDM 1.08 V", "ff_hot", "write_time", "slack 4.29 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner ff_hot_split30_vddp_high -j 1 --samples 0``"
   "0.03 V", "VDDP high: VDDP 1.11 V, VDDM 1.08 V", "sf_cold", "halfselect", "hs_nm 114.11 mV (50); write margin 81.7 mV (0)", "holds", "``signoff sim crossings/crossings.toml halfselect --corner sf_cold_split30_vddp_high -j 1 --samples 0``"
   "0.03 V", "VDDP high: VDDP 1.11 V, VDDM 1.08 V", "sf_cold", "write_time", "slack 2.50 ns (0); write errors 0 (0)", "holds", "``signoff sim crossings/crossings.toml write_time --corner sf_cold_split30_vddp_high -j 1 --samples 0``"

Every block run holds at a split of 0.09 V, in both directions at all three corners. At 0.10 V it does not.

- Limiting figure: with VDDP high, the row half-select at ss_cold. hs_nm (the row SNM) is 58.68 mV on the
  schematic in ``ss_cold_split90_vddp_high``, against the 50 mV of hs_mean_ss_cold, the same on 51248ce as
  on be10fab. On be10fab it is 35.28 mV in ``ss_cold_split100_vddp_high``, 18.98 mV in
  ``ss_cold_split120_vddp_high`` and 0.37 mV in ``ss_cold_split240_vddp_high`` (schematic). sf_cold and
  ff_hot keep more than 100 mV up to 0.12 V.
- With VDDP low, the write holds to 0.12 V on be10fab, with the write trip read on the ramp over 0.1 us. The
  smallest static write margin is 14.8 mV on the schematic in ``ff_hot_split120_vddp_low``. At 0.18 V the
  write margin is -6.1 mV in ``ff_hot_split180_vddp_low`` and -0.2 mV in ``sf_cold_split180_vddp_low``
  (schematic), although the write_time runs there still cross, with 0.85 ns of slack or more.
- At 0.09 V the other benches keep their limits with room (schematic, the ``split90`` runs). On 51248ce the
  smallest write margin is 51.8 mV and the smallest write slack 1.63 ns, both in
  ``ff_hot_split90_vddp_low``. The latest write-pulse end is 12.80 ns (``ss_cold_split90_vddp_high``) and
  the latest chain reset 10.45 ns (``ff_hot_split90_vddp_high``), against 17. On be10fab the smallest read
  slack is 2.03 ns (``ss_cold_split90_vddp_high``). The smallest phase margin is 56.8 degrees (retention,
  ``ff_hot_split90_vddp_low``), and the largest trim error 18.3 mV (``sf_cold_split90_vddp_low``). hold_ok
  is 1 in all six readout runs.
- At 0.24 V the halfselect figures are the same as in the ``NAME_vddp_low`` and ``NAME_vddp_high`` runs
  above. The write_time figures move with the extracted wire loads of be10fab, and one result changes:
  the write slack in ``ss_cold_split240_vddp_low`` is -0.20 ns on the schematic, where the run before
  those loads gave 0.10 ns.

The search step near the limit is 10 mV: 0.09 V holds and 0.10 V does not. These are single nominal runs.
The sign-off rows take the mean less four sigmas of 100 mismatch samples. At ss_cold with both supplies
alike, the sigma of hs_nm is 8.68 mV on the schematic (the CI run in ``README.md``). A sigma like that
would need about 85 mV of nominal hs_nm, and the 0.09 V split gives 58.68 mV. The 0.06 V split gives
138.48 mV (``ss_cold_split60_vddp_high``, schematic). The sigma of the row SNM with the supplies apart was
not measured, so the 0.09 V figure holds for nominal devices only.

The 0.09 V rows of rowdec, halfselect and write_time were run again on 2026-12-27 on commit 51248ce, whose
cell and leaf blocks carry their extracted wiring, whose row decoder lengthens the write pulse with an rhigh
RC stage, and whose halfselect bench reads the write trip on the slower ramp. Every one of the 18 runs holds
its limits and none stopped. Against be10fab the write-pulse end comes 1.60 to 4.28 ns later and the chain
reset 0.34 to 0.67 ns later, the write margin reads 27 to 43 mV higher, and hs_nm is the same. The write
slack changes by -1.10 ns at the least (``ff_hot_split90_vddp_low``, from 2.73 to 1.63 ns) and by +1.67 ns
at the most (``ss_cold_split90_vddp_high``, from 2.33 to 4.00 ns). Every write crossed with 0 errors, and
the other word of the written row held (row_hold_errors = 0) in all six write_time runs, with its storage
nodes at least 758 mV apart (``ss_cold_split90_vddp_high``). A rerun of write_time at these corners on
commit 1aa4512, which took the ripple allowance from 10 to 40 mV, is replaced by these runs.
Crossings
=========

The sign-off corners pair slow devices with the cold end and fast devices with the hot end. Each block's
shortest bench was also run once, outside CI, at the crossings of the specification's ranges that those
corners leave out. The corners are defined in ``crossings/crossings.toml``, and every run is
``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0`` on the schematic, nominal devices,
on 2026-12-24 with this commit's blocks.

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
     - 9.60 / 5.55
     - 7.65 / 4.36
     - 6.87 / 4.04
     - 6.34 / 3.60
   * - rowdec, CLK rise to pulse end / CLK fall to chain reset, ns (17)
     - 12.8 / 14.0
     - 10.0 / 11.0
     - 9.5 / 10.4
     - 8.2 / 8.9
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
     - 187 / 72 / 333
     - 180 / 66 / 276
     - 157 / 62 / 328
     - 218 / 85 / 330
   * - write_time, slack, ns (0); errors
     - 5.39; 0
     - 4.52; 0
     - 2.92; 0
     - 3.16; 0
   * - read_path, slack, ns (0); errors
     - 4.57; 0
     - 3.86; 0
     - 3.06; 0
     - 3.26; 0

Every block works at every crossing. One run failed first: ``readout_bench`` at ss_hot_low stopped with
'Timestep too small' at exactly its stop time (40 ns, node ``vdd#branch``), so it gave no figure. Its run
now ends at 41 ns, 1 ns past its last measure, and gives hold_ok = 1 with a 0.25 ns register delay.

Not run: VDDM and VDDP at opposite ends of the supply range. The decks feed both supplies from ``{vdd}``, so
a crossing of the two needs a second supply parameter in each deck; this is not built yet and is listed in
``signoff/pending``. The rowdec bench writes in separate cycles, so two back-to-back writes at ss_hot_low
were not run as a block bench; the whole-macro checkerboard writes 32 words back to back at the sign-off
corners only.

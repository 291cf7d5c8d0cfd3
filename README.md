# BHARM

BHARM is a 32-word by 8-bit always-on SRAM macro for a power-management chip on IHP SG13G2. It keeps the
chip's trim words and fault log through standby. The array is 16 rows by 16 columns of a read-decoupled
7T cell, two bit-interleaved words a row, and every column has its own source line (VGND). A switch puts
each VGND either on VSS or on VBIAS, a regulated 300 mV that is trimmed once at 27 C. In a write only the
8 columns of the addressed word rise to the bias, and their bit lines dip to a bounded floor, while the
other word of the row stays grounded and holds. In retention every column sits at the bias, which cuts the
array's leakage.

Everything is SPICE on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The access sequencer is
SystemVerilog, synthesised onto sg13g2_stdcell and simulated as the kit's transistor netlists together with
the analog blocks.

```
             CLK ADDR[4:0] DIN[7:0] WE RET                         TRIM[2:0]  IREF (200 nA)
                 |                                                     |        |
          +------v-------+   a1..a4 rd wr    +--------------+   +------v--------v------+
          |  sequencer   |------------------>| row decoder  |   |  VGND bias generator |
          | (stdcells)   |<------ retd ------| WL drivers,  |   |  rhigh string, 5T    |
          +--+----+---+--+                   | read/write   |   |  OTA, NMOS shunt,    |
   wsel,bsel |  d |   | asel                 | windows      |   |  15 pF cap_cmim      |
             |    |   |                      +--+-------+---+   +----------+-----------+
             |    |   |                  RWL/WWL| rwin  | wpulse           | VBIAS
          +--v----v---+------------------------v-------v------------------v-----------+
          |  array: 16 columns x (16 cells, VGND switch, precharge/write, sense latch)   |
          +-----------------------------------------+-----------------------------------+
                                                    | sout0..15
                                          +---------v---------+
                                          | readout: 2:1 mux, |---> DOUT[7:0]
                                          | output latch      |
                                          +-------------------+
```

## Pins

| Pin | Dir | Function |
|---|---|---|
| CLK | in | Clock, 25 MHz. A rising edge starts an access. |
| ADDR[4:0] | in | Word address, registered at CLK rise. ADDR[0] selects the word in a row. |
| DIN[7:0] | in | Write data, registered at CLK rise. |
| WE | in | Write enable, registered at CLK rise. |
| RET | in | Retention, asynchronous, active high. It also resets the sequencer. |
| TRIM[2:0] | in | VGND trim code, static. Code 7 gives the highest VBIAS. |
| DOUT[7:0] | out | Read data, held through later writes and retention. |
| IREF | in | 200 nA reference current into the pin. |
| VDDM | supply | Array, column periphery and bias generator. |
| VDDP | supply | Sequencer, row decoder, sense latches and readout. |
| VSS | supply | Ground and substrate. |

VDDM and VDDP are one supply on two pins. They are brought out apart so that the array's retention
current can be measured on its own; in use both pins connect to the same 1.08 to 1.32 V supply. The word
lines and sense latches run on VDDP and the cells and write drivers on VDDM, so a split between the two
pins eats into the write and the row half-select margins. Every block run holds with the pins up to 0.09 V
apart in either direction at ss_cold, ff_hot and sf_cold (schematic, nominal devices, `signoff sim` on
`crossings/crossings.toml`); at 0.10 V with VDDP high the row half-select margin at ss_cold falls to
35.3 mV, under its 50 mV limit (a butterfly figure, with the caveat under Results). Mismatch was not run with the pins apart: at 0.06 V that margin is 138 mV,
which leaves room for it. A larger split lies outside the operating conditions (`doc/crossings.rst`,
Largest split).

After power-up, RET is held high for the power-up time t_pu (8 us in the benches) while the reservoir charges.
After RET falls, the first access is taken at the second CLK rise.

## Timing

A read opens a self-timed window t_dec (1.5 ns at tt, 2.1 ns at ss_cold) after CLK rise. RWL of the
addressed row and the sense latches are enabled for t_rp (3.6 ns at tt, 3.9 ns at ss_cold, 4.6 ns at
fs_hot). The output register's master follows the selected sense latch while the window is open, and its
slave passes the result to DOUT when the window closes, so DOUT changes once in a read and holds through
later writes, a stopped clock and retention. We quote the access time as CLK 50% to the last 50% crossing
of the eight DOUT bits, over a '0' and a '1' read of the slowest word.

In a write the addressed word's 8 columns move to VBIAS when bsel rises after CLK rise, and WWL rises t_vg
(2.1 ns at tt, 2.8 ns at ss_cold) after CLK rise. The write pulse t_wp runs on past the read window's end
through two more long-channel stages and an RC stage of rhigh onto cap_cmim, to 8.8 ns at tt, 11.4 ns at
ss_cold and 11.0 ns at fs_hot. rhigh's resistance rises at cold and at its slow corner, so the pulse is
longest where the cell, with its storage-node wiring, writes slowest. The extension runs in write cycles
only: its tap is a NOR2 of the chain and the inverse of wr, so in reads and in retention its long stages
and the RC stage's cap are not charged. The bit-line dip outlasts WWL by
0.35 to 0.49 ns, and the write-driver pulse ends 11.2 ns (tt) to 14.5 ns (ss_cold) after CLK rise. The
written columns return to VSS at CLK fall. These figures are from the ``rowdec`` bench with the extracted
wire loads (schematic, ``signoff sim`` outside CI, commit 51248ce; with the extension idle in reads
they move by at most 0.02 ns, commit 79dc608). Each select (wsel, bsel) is driven by an sg13g2_buf_8, and CLK rise to the later of the two is
0.44 to 0.98 ns over the five corners, the latest at ss_cold (``rowdec``, schematic, CI run of 28287ac),
ahead of WWL. The
``write_time`` bench measures how long before WWL falls the written cell has crossed, with the column bias
40 mV below the lowest trimmed level for the write's VBIAS dip; its figures at every corner are under
Results.

## The drawn column

One full column (16 cells, VGND switch, precharge and write driver, sense latch) is drawn by
``layout/column.py`` with gdstk. It is 14.2 um by 92.2 um. The cross-coupled pairs are mirrored side by
side, every read stack has the same orientation, and the sense input sits against its keeper. It passes the
kit's KLayout DRC, matches in netgen, and its capacitance-only extraction runs ``column_rw`` at every corner
(``signoff/column.toml``). The extracted VGND line carries 90 fF of wiring, and the schematic now carries
at least that (table below).

The access run places the extracted column in the array among 15 schematic columns, which keep their
estimated wire loads. It sits at column 14 (bit 7 of word 0): the row decoder drives the word lines and the
read window from the column 0 side, so the far end is the slowest, and of the two far columns this one
carries the '0' read of the bench, which discharges RBL and flips the sense latch. `scripts/make_array.py`
names the schematic column `column_schematic` for the other 15 places, and `signoff/bharm.toml` gives
`column` its layout, so signoff supplies the extracted netlist for that one place. The other whole-macro
runs keep 16 schematic columns.

The ``column_write`` bench writes the drawn column as the macro does. Two extracted columns (bits 7 and 6
of word 0) are timed by the sequencer with its select drivers and by the row decoder's own timing part
and row 15, with the column bias at the lowest level around the trimmed VBIAS, as in ``write_time``. After
an idle cycle that follows RET, a write of address 30 puts a '1' and a '0' into row 15 over 16 cells of
each column that hold the complement, so every high node hangs on the bit line that the write dips, and a
read of the same address must return both. Its rows hold the errors at every corner and over 20
mismatch samples at ss_cold and sf_cold, and the time from the later Q/QB crossing to WWL fall at every
corner.

![Column layout](doc/column_layout.png)

The figure is drawn from the GDS by `make plot` (`scripts/plot_column.py`, KLayout with the kit's layer colours).

Every estimated wire load of the schematic is at least the figure that signoff's capacitance-only
extraction of the drawn column gives (`signoff run signoff/column.toml --only pex`, netlist read net by
net). The column's own nets take the column's figure; a row or control line takes its figure inside one
14.2 um column times the columns that it crosses (`circuit/column.spice`, `scripts/make_array.py`, and the
same loads in the block benches `rowdec`, `read_path`, `write_time` and `loop`). Device capacitance comes
from the models in both. Every net inside a leaf block whose extracted wiring exceeds 3 fF carries at
least that figure in the leaf's own subcircuit (second table), which the LVS netlist leaves out.

| Net | Extracted, one column | Crossed | Estimate before | Estimate now |
|---|---|---|---|---|
| VGND | 89.8 fF | 1 | 13 fF | 90 fF |
| BL | 21.8 fF | 1 | 13 fF | 22 fF |
| RBL | 18.4 fF | 1 | 13 fF | 19 fF |
| BLB | 14.4 fF | 1 | 13 fF | 15 fF |
| sout | 2.2 fF | 1 | none | 3 fF |
| wpulse | 16.3 fF | 16 | 13 fF | 261 fF |
| wsel0, wsel1 | 16.1 fF | 16 | 13 fF + 5 fF | 257 fF + 5 fF |
| rwin | 16.0 fF | 16 | 13 fF | 256 fF |
| WWL, each | 6.6 fF | 16 | 13 fF | 106 fF |
| bsel0, bsel1 | 6.0 fF | 16 | 13 fF + 5 fF | 97 fF + 5 fF |
| RWL, each | 5.4 fF | 16 | 13 fF | 87 fF |
| rst | 3.2 fF | 16 | 13 fF + 5 fF | 52 fF + 5 fF |
| vbias | 3.1 fF | 16 | 13 fF + 5 fF | 49 fF + 5 fF |
| d0 to d7, each | 12.5 fF | 2 | none | 26 fF |

The "+ 5 fF" is the run from the sequencer or the bias generator to the array, in `circuit/bharm.spice`.

| Leaf | Net | Extracted | Estimate |
|---|---|---|---|
| bitcell | Q, QB | 5.05 fF, 4.91 fF | 5.1 fF, 5.0 fF |
| precharge_write | nbl, nblb | 13.3 fF, 11.6 fF | 14 fF, 12 fF |
| precharge_write | dipbl, dipblb | 10.6 fF, 7.5 fF | 11 fF, 8 fF |
| precharge_write | offset, dinb | 8.1 fF, 7.1 fF | 9 fF, 8 fF |
| precharge_write | sinkl, sinkr | 3.6 fF, 4.4 fF | 4 fF, 5 fF |
| vgnd_switch | gn, gbias, bselb | 9.7 fF, 10.4 fF, 7.1 fF | 10 fF, 11 fF, 8 fF |
| sense_latch | latchb, latch, rwinb | 10.4 fF, 6.5 fF, 6.9 fF | 11 fF, 7 fF, 7 fF |

## Results

Every figure below is the clean-clone run of `.ci/run` on commit bc1e58d on 2026-12-29 (CI=true, empty
HOME, 8 cores), copied from its `build/signoff/bharm/spec/table.md` and
`build/signoff/column/spec/table.md`. That run failed: signoff's spec check took 7,025 s and ended SIGNOFF
FAIL for bharm on one item, the `settle_write` row of `signoff/pending`, under which nothing failed (a
missed stretch row is a note of signoff's, not a failure; that row is gone from the list since, and no
CI ran on the commit that removes it); column gave SIGNOFF OPEN, and make stopped before pytest. Every
checkerboard and address run ends with 0 errors and every cell in its power-up state at all five
corners. The tt power run ran to its end and misses its limit: 151.30 uW against 150 uW
(`doc/failures.rst`, Active power over its limit with the longer write pulse). All figures come from the
schematic (junction areas on every device, wire loads at least the extracted figures, as the kit's
`cparasitic`), except the column rows and the column_write rows, which come from the extracted drawn
column, and the rows of the access run, whose array has the extracted column at column 14 among 15
schematic columns (signoff's table labels those 'on the schematic' too). No figure comes from a model. A
row that is missed or not measured stands in `signoff/pending` with its reason (the missed stretch rows,
access under 6 ns and VGND settling after a write, which signoff prints as notes, under the key
`stretch_misses`); a run that stops is never a figure. The march is under Running it (The march).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard over all 32 words at 25 MHz, typical corner | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Checkerboard over all 32 words at 25 MHz, every corner | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Address-in-data over all 32 words at 25 MHz, every corner | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Clock to valid read data | at most 10 | 6.7566 | ns | fs_hot | 4.7866 | 6.7566 | met on the schematic |
| Clock to valid read data, stretch | at most 6 | 6.7566 | ns | fs_hot | 4.7866 | 6.7566 | missed on the schematic (stretch) |
| hs_mean_tt | at least 50 | 166.95 | mV | tt, mean of 100 samples | 166.95 | 166.95 | met on the schematic |
| hs_sigma_tt | no limit | 9.2763 | mV | tt, sigma of 100 samples | 9.2763 | 9.2763 | measured on the schematic (stretch) |
| hs_mean_ss_cold | at least 50 | 128.24 | mV | ss_cold, mean of 100 samples | 128.24 | 128.24 | met on the schematic |
| hs_sigma_ss_cold | no limit | 8.6802 | mV | ss_cold, sigma of 100 samples | 8.6802 | 8.6802 | measured on the schematic (stretch) |
| hs_mean_ff_hot | at least 50 | 233.14 | mV | ff_hot, mean of 100 samples | 233.14 | 233.14 | met on the schematic |
| hs_sigma_ff_hot | no limit | 8.5598 | mV | ff_hot, sigma of 100 samples | 8.5598 | 8.5598 | measured on the schematic (stretch) |
| hs_mean_sf_cold | at least 50 | 105.55 | mV | sf_cold, mean of 100 samples | 105.55 | 105.55 | met on the schematic |
| hs_sigma_sf_cold | no limit | 8.082 | mV | sf_cold, sigma of 100 samples | 8.082 | 8.082 | measured on the schematic (stretch) |
| hs_mean_fs_hot | at least 50 | 165.14 | mV | fs_hot, mean of 100 samples | 165.14 | 165.14 | met on the schematic |
| hs_sigma_fs_hot | no limit | 6.8585 | mV | fs_hot, sigma of 100 samples | 6.8585 | 6.8585 | measured on the schematic (stretch) |
| Retention hold SNM, mean minus 3 sigma, 1.08 V, 85 C, VGND trimmed | at least 80 | 318.15 | mV | sf_cold temp=85 vdd=1.08, 3sigma of 100 samples | 318.15 | 402.24 | met on the schematic |
| Retention current, array and bias generator with the reference | at most 3 | 1.4578 | uA | ff_hot | 1.4578 | 1.4578 | met on the schematic |
| Array retention current against the grounded array | at most 40 | 18.214 | % | ff_hot | 18.214 | 18.214 | met on the schematic (stretch) |
| VGND error from 300 mV after one trim at 27 C | at most 25 | 18.312 | mV | sf_cold temp=27 vdd=1.32 | 5.49 | 18.312 | met on the schematic |
| Trim range beyond 300 mV on its nearer side, with the rhigh spread | at least 0 | 7.466 | mV | fs_hot temp=27 vdd=1.08 | 7.466 | 67.169 | met on the schematic |
| VGND spread before trim, at the middle code | no limit | -2.612 | mV | tt temp=27 vdd=1.2 | -76.754 | 73.679 | measured on the schematic (stretch) |
| VGND drift from -40 to 85 C at the trimmed code | no limit | 82.74 | mV | tt temp=27 vdd=1.2 | 77.863 | 87.718 | measured on the schematic (stretch) |
| Average power, alternating reads and writes at 25 MHz | at most 150 | 151.3 | uW | tt | 151.3 | 151.3 | missed on the schematic |
| VGND regulator phase margin, retention bias | at least 45 | 57.623 | deg | ff_hot | 57.623 | 83.551 | met on the schematic |
| VGND regulator phase margin, active bias | at least 45 | 59.826 | deg | ss_cold | 59.826 | 65.582 | met on the schematic |
| VGND settling within 5 mV after retention entry | at most 10 | 5.6435 | us | fs_hot | 0.65116 | 5.6435 | met on the schematic (stretch) |
| VGND settling within 5 mV after a write | at most 20 | 30.815 | ns | tt | 30.815 | 30.815 | missed on the schematic (stretch) |
| Model access time against transistors | at most 15 |  | % |  |  |  | not measured |
| March test on the model | at most 0 |  | errors |  |  |  | not measured |
| Inverse checkerboard on the model | at most 0 |  | errors |  |  |  | not measured |
| VGND excursion from -40 to 85 C at the trimmed code, model | no limit |  | mV |  |  |  | not measured (stretch) |
| logic_bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| flow_routed | at most 0 |  | violations |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| The other word of a row holds when RET cuts a write 1.76, 4.91 and 8.06 ns after CLK rise | at most 0 | 0 | errors | ss_cold | 0 | 0 | met on the schematic |
| DOUT holds a read 1 through 2 us of clock stopped high and RET | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Every cell powers up in the complement of the checkerboard data written into it | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| Every cell powers up in the complement of the address-in-data word written into it | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| Every read of the access run returns the word written, so that its access time counts | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| DOUT moves at most once in a read: a '1' after a '0', a '0' after a '1', and a '0' after a '0' | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Every read of the power run returns the word written, so that its power figure counts | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| The word read in the retention run returns what was written, so that its current figure counts | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| CLK rise to the end of the write-driver pulse, inside the 20 ns CLK high phase with margin | at most 17 | 14.551 | ns | ss_cold | 9.9051 | 14.551 | met on the schematic |
| CLK fall to the reset of the pulse chain's end tap, before the next CLK rise with margin | at most 17 | 13.191 | ns | fs_hot | 9.2365 | 13.191 | met on the schematic |
| The write extension's end tap stays low through a read cycle, so its stages and its RC stage are charged in writes only | at most 0.1 | 0.00078901 | V | ff_hot | 0.00052265 | 0.00078901 | met on the schematic |
| RET drops the write word line before retd moves the columns to the bias: WWL's level as retd rises through half the supply | at most 0.1 | 3.9392e-07 | V | fs_hot | -9.2588e-07 | 3.9392e-07 | met on the schematic |
| The sequencer's outputs through the select drivers, sampled in each cycle of the row-decoder run, are the values that its logic gives | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| CLK rise to the later of wsel and bsel, within the 1.2 ns with which the write_time bench drives its selects | at most 1.2 | 0.98077 | ns | ss_cold | 0.44082 | 0.98077 | met on the schematic |
| DOUT holds its old value while the read window is open, and holds a read 0 and a read 1 after it | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| Write margin (dip floor below the write trip), mean of 100 samples | at least 0 | 156.31 | mV | tt, mean of 100 samples | 156.31 | 156.31 | met on the schematic |
| write_margin_sigma_tt | no limit | 9.2525 | mV | tt, sigma of 100 samples | 9.2525 | 9.2525 | measured on the schematic (stretch) |
| Write margin (dip floor below the write trip), mean of 100 samples | at least 0 | 137.5 | mV | ss_cold, mean of 100 samples | 137.5 | 137.5 | met on the schematic |
| write_margin_sigma_ss_cold | no limit | 8.4351 | mV | ss_cold, sigma of 100 samples | 8.4351 | 8.4351 | measured on the schematic (stretch) |
| Write margin (dip floor below the write trip), mean of 100 samples | at least 0 | 73.861 | mV | ff_hot, mean of 100 samples | 73.861 | 73.861 | met on the schematic |
| write_margin_sigma_ff_hot | no limit | 10.931 | mV | ff_hot, sigma of 100 samples | 10.931 | 10.931 | measured on the schematic (stretch) |
| Write margin (dip floor below the write trip), mean of 100 samples | at least 0 | 105.26 | mV | sf_cold, mean of 100 samples | 105.26 | 105.26 | met on the schematic |
| write_margin_sigma_sf_cold | no limit | 7.9931 | mV | sf_cold, sigma of 100 samples | 7.9931 | 7.9931 | measured on the schematic (stretch) |
| Write margin (dip floor below the write trip), mean of 100 samples | at least 0 | 160.17 | mV | fs_hot, mean of 100 samples | 160.17 | 160.17 | met on the schematic |
| write_margin_sigma_fs_hot | no limit | 9.2793 | mV | fs_hot, sigma of 100 samples | 9.2793 | 9.2793 | measured on the schematic (stretch) |
| Time from the Q/QB crossing of the written cell to WWL fall, worse direction, mean of 30 samples | at least 0 | 4.0216 | ns | tt, mean of 30 samples | 4.0216 | 4.0216 | met on the schematic |
| write_time_sigma_tt | no limit | 0.16521 | ns | tt, sigma of 30 samples | 0.16521 | 0.16521 | measured on the schematic (stretch) |
| Time from the Q/QB crossing of the written cell to WWL fall, worse direction, mean of 30 samples | at least 0 | 2.4623 | ns | ss_cold, mean of 30 samples | 2.4623 | 2.4623 | met on the schematic |
| write_time_sigma_ss_cold | no limit | 0.43648 | ns | ss_cold, sigma of 30 samples | 0.43648 | 0.43648 | measured on the schematic (stretch) |
| Time from the Q/QB crossing of the written cell to WWL fall, worse direction, mean of 30 samples | at least 0 | 2.2662 | ns | ff_hot, mean of 30 samples | 2.2662 | 2.2662 | met on the schematic |
| write_time_sigma_ff_hot | no limit | 0.29313 | ns | ff_hot, sigma of 30 samples | 0.29313 | 0.29313 | measured on the schematic (stretch) |
| Time from the Q/QB crossing of the written cell to WWL fall, worse direction, mean of 30 samples | at least 0 | 1.9819 | ns | sf_cold, mean of 30 samples | 1.9819 | 1.9819 | met on the schematic |
| write_time_sigma_sf_cold | no limit | 0.28891 | ns | sf_cold, sigma of 30 samples | 0.28891 | 0.28891 | measured on the schematic (stretch) |
| Time from the Q/QB crossing of the written cell to WWL fall, worse direction, mean of 30 samples | at least 0 | 5.2498 | ns | fs_hot, mean of 30 samples | 5.2498 | 5.2498 | met on the schematic |
| write_time_sigma_fs_hot | no limit | 0.19841 | ns | fs_hot, sigma of 30 samples | 0.19841 | 0.19841 | measured on the schematic (stretch) |
| The written cell holds its new value and its neighbour its old one once VGND is back at VSS, every sample | at most 0 | 0 | errors | tt sample 1 | 0 | 0 | met on the schematic |
| Read window end less the '0' read's sense flip, every one of 30 samples | at least 0 | 2.249 | ns | tt sample 30 | 2.249 | 2.694 | met on the schematic |
| A '0' and a '1' read of row 15 against 15 cells holding the other value, every one of 30 samples | at most 0 | 0 | errors | tt sample 1 | 0 | 0 | met on the schematic |
| Read window end less the '0' read's sense flip, every one of 30 samples at ss_cold and at ff_hot | at least 0 | 1.411 | ns | ss_cold sample 25 | 1.411 | 3.1324 | met on the schematic |
| A '0' and a '1' read of row 15 against 15 cells holding the other value, every one of 30 samples at ss_cold and at ff_hot | at most 0 | 0 | errors | ss_cold sample 1 | 0 | 0 | met on the schematic |
| The drawn column writes a '1' and a '0' into row 15 over cells that hold the complement and reads both back, neighbours held | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| The same write and read of the drawn column, every one of 20 samples at ss_cold and at sf_cold | at most 0 | 0 | errors | ss_cold sample 1 | 0 | 0 | met on the schematic |
| WWL fall less the later Q/QB crossing of the two written cells of the drawn column, negative when a cell never crosses | at least 0 | 1.4677 | ns | sf_cold | 1.4677 | 5.4516 | met on the schematic |
| WWL fall less the later crossing of the drawn column's written cells, mean of 20 samples | at least 0 | 2.4982 | ns | ss_cold, mean of 20 samples | 2.4982 | 2.4982 | met on the schematic |
| column_write_sigma_ss_cold | no limit | 0.43527 | ns | ss_cold, sigma of 20 samples | 0.43527 | 0.43527 | measured on the schematic (stretch) |
| WWL fall less the later crossing of the drawn column's written cells, mean of 20 samples | at least 0 | 1.1571 | ns | sf_cold, mean of 20 samples | 1.1571 | 1.1571 | met on the schematic |
| column_write_sigma_sf_cold | no limit | 0.35247 | ns | sf_cold, sigma of 20 samples | 0.35247 | 0.35247 | measured on the schematic (stretch) |
| VGND error from 300 mV after one trim at 27 C, every one of 30 mismatch samples | at most 25 | 20.67 | mV | tt temp=27 vdd=1.2 sample 6 | 4.572 | 20.67 | met on the schematic |

The hold SNM and half-select figures come from butterfly curves taken by forcing a storage node through
1 mOhm. The forced node's current flows through the other inverter's pull-down into the cell's VGND, which
sits behind its column switch, so VGND and with it the trip point of the inverter under test move during
the sweep. These figures are therefore not the margins at the stated bias, and the hold SNM reads high.

The goals (mean less 4 sigma, from the same run's report, with the same caveat on the half-select margin):
half-select margin 73.2 mV at sf_cold to 198.9 mV at ff_hot (at least 50); write margin 30.1 mV at ff_hot
to 123.1 mV at fs_hot (above zero); write time (30 samples) 0.72 ns at ss_cold, 0.83 ns at sf_cold,
1.09 ns at ff_hot, 3.36 ns at tt and 4.46 ns at fs_hot (above zero); the drawn column's write slack
(`column_write`, 20 samples, extracted) 0.76 ns at ss_cold and -0.25 ns at sf_cold, missed and in
`signoff/pending` (`doc/design_review.rst`, K6).

### Mismatch samples

Every mismatch row draws fixed seeds, sample N being the same draw in every run. The specification's
rows take 100 samples a corner (half-select margin, hold SNM), and so do the write-margin rows, which
read the same half-select runs. `write_time` takes 30 a corner, `read_path` 30 at its three corners and
`column_write` 20 at ss_cold and sf_cold. `write_time` took 100 until the clean-clone CI run of 4d1a059,
whose samples 1 to 30 give a mean less 4 sigma within 0.09 ns of all 100 at every corner, while no sample
of the other 70 came within 1.2 ns of WWL fall and none wrote or held wrongly:

| Corner | Mean less 4 sigma, samples 1 to 30 | The same, all 100 | Least slack, samples 31 to 100 |
|---|---|---|---|
| tt | 3.361 ns | 3.428 ns | 3.808 ns |
| ss_cold | 0.716 ns | 0.785 ns | 1.372 ns |
| ff_hot | 1.094 ns | 1.170 ns | 1.589 ns |
| sf_cold | 0.826 ns | 0.877 ns | 1.208 ns |
| fs_hot | 4.456 ns | 4.544 ns | 4.941 ns |

The drawn column (`signoff/column.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The extracted column writes 0 and 1 into its cell farthest from the driver and reads both back at 25 MHz, its other 15 cells holding the opposite data | at most 0 | 0 | errors | tt | 0 | 0 | met |
| Every N+ area outside NWell lies within 20 um of a contacted substrate tie (LU.b) | at most 0 |  | violations |  |  |  | not measured |
| Lines wider than the wide-line widths keep the wider space beside them (M1.e/f, Mn.e/f, TM2 wide) | at most 0 |  | violations |  |  |  | not measured |

### CPU of the CI run

The run of bc1e58d took 55,247 CPU s by `scripts/cpu_meter.py` over signoff's 7,025 s of spec checks
(it failed before `times` in `.ci/run` printed): 45,152 CPU s in the whole-macro runs (38,034 of them in
the ten pattern runs) and 8,115 in the mismatch and column_write runs. The nine pattern runs that ended
in both took about 5% fewer time points than in the run of c015026 (the reads' shorter windows), and the
sf_cold address run, which stopped there, now ends; every other whole-macro run took the same time
points.

Each whole-macro run: the CPU time of its ngspice run (user and system, which `bharm/macro.py` writes
into the run's `macro.log`), ngspice's total analysis time, which is wall time with up to 10 of the
macro's runs and the column's sharing the 8 cores, its time points, rejected points and end.

| Bench | Corner | CPU s | Wall s | Time points | Rejected | End |
|---|---|---|---|---|---|---|
| checkerboard | tt | 3,727 | 4,675 | 20,272 | 4,640 | runs to its end |
| checkerboard | ss_cold | 3,659 | 4,642 | 19,559 | 4,501 | runs to its end |
| checkerboard | ff_hot | 3,902 | 4,915 | 20,873 | 4,804 | runs to its end |
| checkerboard | sf_cold | 3,555 | 4,476 | 19,313 | 4,271 | runs to its end |
| checkerboard | fs_hot | 3,698 | 4,713 | 19,813 | 4,680 | runs to its end |
| address | tt | 3,866 | 4,878 | 20,813 | 4,795 | runs to its end |
| address | ss_cold | 3,893 | 4,898 | 19,982 | 4,587 | runs to its end |
| address | ff_hot | 4,112 | 5,179 | 21,417 | 4,921 | runs to its end |
| address | sf_cold | 3,822 | 4,796 | 19,915 | 4,413 | runs to its end |
| address | fs_hot | 3,799 | 4,809 | 20,267 | 4,747 | runs to its end |
| access | tt | 626 | 773 | 3,987 | 688 | runs to its end |
| access | ss_cold | 586 | 701 | 3,896 | 663 | runs to its end |
| access | ff_hot | 608 | 719 | 4,067 | 715 | runs to its end |
| access | sf_cold | 582 | 675 | 3,929 | 688 | runs to its end |
| access | fs_hot | 545 | 656 | 3,900 | 673 | runs to its end |
| power | tt | 981 | 1,202 | 5,996 | 1,369 | runs to its end |
| retention | tt | 299 | 359 | 2,237 | 425 | runs to its end |
| retention | ss_cold | 310 | 386 | 2,240 | 440 | runs to its end |
| retention | ff_hot | 315 | 365 | 2,260 | 441 | runs to its end |
| retention | sf_cold | 307 | 357 | 2,235 | 435 | runs to its end |
| retention | fs_hot | 291 | 354 | 2,198 | 416 | runs to its end |
| ret_write | ss_cold | 535 | 644 | 3,526 | 774 | runs to its end |
| ret_write | ff_hot | 583 | 721 | 3,768 | 857 | runs to its end |
| ret_write | sf_cold | 552 | 658 | 3,564 | 786 | runs to its end |

Each mismatch bench, as `scripts/cpu_meter.py` sampled its ngspice runs (every 0.1 s, so that up to
0.1 s of a run's end may be missed; the SNM arithmetic that follows each halfselect and hold_snm sample,
about 0.2 s, runs from the project's root and is not in it). Together 8,115 CPU s.

| Bench | Corner | Runs | CPU s | CPU s a run |
|---|---|---|---|---|
| column_write | ff_hot | 1 | 53 | 53.2 |
| column_write | fs_hot | 1 | 58 | 58.4 |
| column_write | sf_cold | 21 | 1,139 | 54.2 |
| column_write | ss_cold | 21 | 1,193 | 56.8 |
| column_write | tt | 1 | 54 | 53.6 |
| halfselect | ff_hot | 100 | 350 | 3.5 |
| halfselect | fs_hot | 100 | 259 | 2.6 |
| halfselect | sf_cold | 100 | 324 | 3.2 |
| halfselect | ss_cold | 100 | 476 | 4.8 |
| halfselect | tt | 100 | 404 | 4.0 |
| hold_snm | ff_hot (1.08 V, 85 C) | 100 | 246 | 2.5 |
| hold_snm | fs_hot (1.08 V, 85 C) | 100 | 238 | 2.4 |
| hold_snm | sf_cold (1.08 V, 85 C) | 100 | 252 | 2.5 |
| hold_snm | ss_cold (1.08 V, 85 C) | 100 | 320 | 3.2 |
| hold_snm | tt (1.08 V, 85 C) | 100 | 253 | 2.5 |
| read_path | ff_hot | 30 | 208 | 6.9 |
| read_path | ss_cold | 30 | 237 | 7.9 |
| read_path | tt | 30 | 226 | 7.5 |
| write_time | ff_hot | 30 | 345 | 11.5 |
| write_time | fs_hot | 30 | 384 | 12.8 |
| write_time | sf_cold | 30 | 370 | 12.3 |
| write_time | ss_cold | 30 | 369 | 12.3 |
| write_time | tt | 30 | 357 | 11.9 |

## Running it

The design needs `signoff`, the project's sign-off command, on the PATH, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`. Every make target that builds starts with `make setup`
(`scripts/setup.sh`), which installs what is missing of ngspice, Yosys and Icarus Verilog (apt-get, as
root) and of the Python packages gdstk, numpy and pytest (pip), so the two commands below work on a fresh
clone.

The main job, the checkerboard over all 32 words at the typical corner, with the access time:

```
make all && signoff sim signoff/bharm.toml checkerboard --corner tt && signoff sim signoff/bharm.toml access --corner tt
```

The tests, which build everything from source, run `signoff run` whole on `signoff/bharm.toml` and
`signoff/column.toml` (side by side) and run pytest:

```
make check
```

`.ci/run` installs make where it is missing and calls `make check`.

### The march

The March C- over both words of rows 0 and 15 in the solid and 0x55 backgrounds runs on the whole macro
at tt outside CI, since it costs about an hour of one core and the specification runs the march on the
real-number model: `make march` (`march/march.toml`, its deck typed out by
`scripts/make_pattern_benches.py`).

Its last run, `make march` on a clean clone of commit c015026 (whose march deck is the one committed now),
gave SIGNOFF PASS in 5,990 s, sharing the 8 cores with ten pattern runs (schematic, installed ngspice):

| Row | Limit | Figure | Status |
|---|---|---|---|
| March C- over both words of rows 0 and 15 in the solid and 0x55 backgrounds, whole macro | at most 0 errors | 0 | met on the schematic |
| The march words power up in the complement of their first write | at most 0 cells | 0 | met on the schematic |

The run took 4,458 CPU s and 25,481 time points (5,755 rejected) and ran to its end.

### Whole-macro runs and the CI's time

On this machine ngspice takes 2.1 to 2.7 times the CPU of the machine of the CI run of 1d9994d on the same
decks (an access run about 1,050 CPU s on Sparse for the same 4,000 time points, 450 to 470 s there), and
the same decks' CPU moves by 5 to 18% from day to day at the same time points: the clean-clone CI runs of
741b923 and c015026, the same decks a few hours apart, took 6,892 s (54,737 CPU s) and 7,411 s
(58,863 CPU s), the second past the CI's 120 minutes. In the first the specification's own rows took
about 45,700 CPU s (the ten pattern runs 36,391, the access, retention and power runs 5,614, the
half-select and hold SNM samples 3,135, the loop and trim runs about 580), about 95 minutes of the 8
cores before any row of the project's own, whose rows took about 8,200 (`column_write` 2,598,
`write_time` 1,810, RET during a write 1,755, `rowdec` 1,109, `read_path` 634, the drawn column's
configuration about 270); so on this machine the CI does not come under 100 minutes. The run of bc1e58d,
with 5% fewer points in the pattern runs that ended before, took 55,247 CPU s and 7,025 s of spec checks,
on a day when a time point cost about 7% more CPU than in the run of 741b923 (tt checkerboard 0.184
against 0.172 CPU s a point; above). The run of d9ac6f4 on the same decks took 7,922 s
and 60,457 CPU s: the same time points in every whole-macro run, 10% more CPU, and the row decoder's runs last in the
order (below). The run of 4d1a059 took 9,539 s and 73,348 CPU s; the difference from it is KLU in every
whole-macro run and in the `write_time`, `column_write` and `read_path` decks, 30 `write_time` samples a
corner in place of 100 (Mismatch samples, above), and the RET-during-write run at three corners in place
of five (`doc/failures.rst`, CI over its time limit on a slower machine). The pattern runs ended or
stopped at the same points, with the same figures, in all three runs.

signoff starts a configuration's runs in the order of its rows, the locked rows first, and `make signoff`
runs the macro's 10 at a time on 8 cores, beside the drawn column's configuration. Its first ten runs are
the checkerboard and address runs at the five corners, so all of them start at once, each with about four
fifths of a core (at 16 at a time, half a core: on the machine of the run of 51248ce that put them past
their 110-minute limit); the access, retention, power and RET-during-write runs, the row decoder's runs
and the mismatch samples follow as they end, and the 8 cores stay busy. The row decoder's few long runs
come before the many short mismatch samples, so that the samples fill the end of the run
(`doc/failures.rst`, CI over its time limit on a slower machine): in the run of 741b923 the last runs were
the trim's mismatch samples, and the runs took 53,964 CPU s by `scripts/cpu_meter.py` over signoff's
6,861 s, 98% of the 8 cores (in that of bc1e58d 55,247 over 7,025 s). Everything runs
at once, so the CI's wall time is its CPU over the 8 cores, and a deck's CPU moves by up to 17% from run
to run. `scripts/cpu_meter.py` samples the CPU of every run of the CI from /proc every 0.1 s (a run's last
0.1 s may be missed) and prints it by bench and corner at the end; the tables under Results come from it
and from each whole-macro run's `macro.log`.

The mismatch decks measure the same as before for less. `write_time` and `read_path` drive row 15 through
the row decoder's timing part and its row 15 alone, which `scripts/make_rowdec_parts.py` copies out of
`circuit/row_decoder.spice` (the whole-macro runs keep that file unchanged, since any change to its text
moves their time steps and so which of them stop), with the other 15 rows as gate loads on the lines that
they share; `write_time` finds its corner bias in the trim's own ngspice run. `halfselect` solves the
generator for the trim and the bias levels and then the cells on their own, searches the trim code from a
first guess instead of sweeping all eight, and stops the write-trip ramp once both cells have flipped.
Both SNM benches skip ngspice's plain Newton start, which never converged on them, and the SNM arithmetic
imports numpy with one BLAS thread. Each cheaper deck was checked against the old one on the same seeds,
20 samples at two corners, with every difference inside the sampling noise (`doc/design_review.rst`, X1).

| Bench, corner | Figure | Old deck, mean / sigma | Cheaper deck, mean / sigma |
|---|---|---|---|
| write_time, tt | write_slack_ns | 3.113 / 0.112 | 3.096 / 0.105 |
| write_time, ss_cold | write_slack_ns | 2.019 / 0.189 | 2.034 / 0.172 |
| read_path, tt | read_slack_ns | 2.594 / 0.084 | 2.591 / 0.074 |
| read_path, ff_hot | read_slack_ns | 3.019 / 0.071 | 3.017 / 0.066 |
| halfselect, tt | hs_nm_mv, write_margin_mv | 166.389 / 9.925, 122.971 / 8.889 | 166.387 / 9.925, 122.971 / 8.889 |
| halfselect, ss_cold | hs_nm_mv, write_margin_mv | 127.323 / 11.062, 82.573 / 7.258 | 127.324 / 11.061, 82.622 / 7.224 |
| hold_snm, tt | snm_mv | 365.412 / 5.396 | the same in every sample |
| hold_snm, ff_hot | snm_mv | 359.981 / 7.174 | the same in every sample |

Samples 1 to 20 (`signoff sim`, schematic). The old `write_time` and `read_path` decks ran with the 2 GHz
step cap of the new ones, so that the table compares the decks and not the caps; both benches' devices
take other mismatch draws in the new decks, so their comparison is statistical, while the halfselect and
hold_snm samples keep every draw. The halfselect rows are at the old 1 ns write-trip step, which was then
cut to 0.2 ns (`doc/failures.rst`, Write trip read high at a 1 ns step). The cheaper `write_time` and `read_path` decks
then hold their 15 idle rows' word lines with the drivers' own NMOS (on the row-select input) in place
of 1 kOhm: on the same 20 samples at tt the write slack is 3.095 / 0.106 ns and the read slack
2.590 / 0.075 ns. Both then took a 0.5 ns step limit outside their capped windows, after one sample of
each stopped on the installed ngspice at 1 ns (`doc/failures.rst`, A write_time and a read_path sample
stopped on the installed ngspice).

The decks hold the cost down without measuring less: in every whole-macro run and in the `write_time`,
`column_write` and `read_path` decks KLU in place of ngspice's default Sparse 1.3 to factor the matrix,
which gave the short runs at every corner the same figures and time points in 21 to 40% less CPU, but
for the sf_cold access run (5.440 against 5.422 ns, 3,929 points against 3,922; `rowdec`, whose operating point KLU found only after a 'singular
matrix', and the trim's operating points keep Sparse; `doc/failures.rst`, Cost of the long runs); saves of
only the measured nodes; a 250 ns supply
ramp with a 200 MHz sine step cap on a dummy node; in the pattern runs a 400 MHz sine cap inside windows
over the first 16 ns of each write (the decode, the write pulse with its dip) and the first 10 ns of each
read (the sense, the DOUT change and RBL's restore; 16 ns in the march) and over each RET edge, with a
50 ns step limit elsewhere, so that the 8 us power-up takes about
180 time points; 4 clock cycles, in place of 24, in the address run's retention with the clock
running, where only the clock tree moves. The short runs cap the step with a 400 MHz sine while CLK is
high; the retention, power and RET-during-write runs take the same 50 ns step limit through the
power-up and the retentions (the retention run's figures at tt moved by 2.4 ns of settling
against a 10 ns limit, for 24% less CPU), and the access run keeps 10 ns, with which its sf_cold run ends
where with 50 ns it stopped. Looser tolerances
(trtol=14, abstol=1e-10, vntol=1e-5) took 19 to 24% off a pattern run's cost, but 7 of the 11 runs then
stopped in their first writes, so every run keeps ngspice's tolerances (`doc/failures.rst`, Cost of the
long runs). The trapezoidal rule, pure or damped, took 29 to 30% of the Newton iterations out of a pattern
run, but 4 and 5 of the 12 pattern runs then stopped, and the damped rule read one word wrong at fs_hot:
every whole-macro run integrates with Gear. `doc/failures.rst` (Time step too small) gives the cause of
the time-step stops and the attempts on them.

A run that stops on the installed ngspice is never a figure: its rows stand in `signoff/pending` with a
reason that starts with 'tool:'. `make standin BENCH=... CORNER=... STANDIN_FLAGS=...` runs one
whole-macro bench outside CI with other step control (`--window-hz`, `--cap-on`, `--cap-read`, `--pattern-step`,
`--clock-hz`, `--tolerances`, `--integration` of `scripts/make_pattern_benches.py`), as a stand-in for such a run or as the tighter run
that a cut of the step control is checked against.

ngspice-restore ran both decks that stop with KLU to their ends with 0 errors and every cell in its
power-up state (diagnostic only): the ss_cold checkerboard in 21,214 points (4,752 s), the ss_cold address
run in 21,815 points (4,662 s). The sf_cold address run, which stopped at 10.024 us in the CI runs of
4d1a059, d9ac6f4, 741b923 and c015026 (the same deck; ngspice-restore ended that deck with 0 errors and every
cell in its power-up state in 20,957 points, 4,342 CPU s), ends on the installed ngspice since the reads'
windows end at 10 ns (`doc/failures.rst`, Time step too small, attempt 14). The runs that stopped on the installed ngspice with Sparse (the same points in the
CI runs of c4610a6, 28287ac and 1d9994d, before the storage-node wiring and the longer write pulse), with what ngspice-restore (a
diagnostic build that restarts a retried step from the last accepted solution; its figures are never
sign-off figures) and the stand-in gave on the same deck (schematic, one thread). On 51248ce the tt power
run ran to its end on the installed ngspice (0 errors, 153.44 uW, VGND within 5 mV 30.8 ns after a write),
and its stand-in gave 153.79 uW; the sf_cold address run passed its wall-clock limit before either point.

| Run | Installed ngspice | ngspice-restore | Stand-in (`make standin`) |
|---|---|---|---|
| power, tt | stops at 8.322 us (10 and 50 ns step limit alike) | ends, 0 errors, 124.2 uW | `--clock-hz 800e6`: ends, 0 errors, 124.43 uW, VGND within 5 mV 28.8 ns after a write |
| address, sf_cold | stops at 9.661 us, 0.6 ns after the CLK rise of its second read | ends, 0 errors, every cell in its power-up state (2,838 CPU s, 20,148 points) | `--window-hz 800e6`: ends, 0 errors, every cell in its power-up state (2,860 CPU s, 24,543 points); with 600 MHz it stopped at 9.985 us |


## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | One block a file: `bitcell`, `vgnd_switch`, `precharge_write`, `sense_latch`, `column`, `array` (typed out by `scripts/make_array.py`), `row_decoder`, `readout`, `vgnd_bias` and the top, `bharm`. |
| `rtl/sequencer.sv` | The access sequencer. `scripts/synth_sequencer.py` maps it onto sg13g2_stdcell and writes `build/sequencer/sequencer.spice`. |
| `benches/` | ngspice decks. The whole-macro decks are typed out by `scripts/make_pattern_benches.py`. |
| `bharm/` | The production trim procedure (`trim.py`), the SNM arithmetic (`snm.py`) and the trimmed-bias run (`macro.py`), which trims the generator as production does and then runs a deck with that code, and for `write_time` with the lowest bias around it. |
| `layout/column.py` | The drawn column (`make layout` writes `build/layout/column.gds`; `scripts/column_schematic.py` writes its LVS netlist). `scripts/rules.py` measures LU.b and the wide-line spaces on it. |
| `crossings/` | Corners at the crossings of the ranges, for single runs outside CI (`doc/crossings.rst`). |
| `signoff/` | `bharm.toml` and its bench fragments, `column.toml` (the drawn column), the locked limits, and `pending`, the list of what is not met or not built yet. |
| `march/` | `march.toml`, the transistor-level march, run outside CI by `make march`. |
| `tb/` | Icarus testbench of the sequencer, on the RTL and on its gate netlist. |
| `tests/` | pytest tests of the Python code; inputs in `tests/cases/`. |
| `doc/` | `design_review.rst` (review findings and what covers them), `failures.rst` (design failures with cause and fix), `crossings.rst` (the crossing runs). |
| `scripts/tables.py` | gm/ID, ID/W, fT and inverter delay tables (`make tables`, written to `build/tables/`). |

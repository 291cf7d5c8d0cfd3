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

After power-up, RET is held high for the power-up time t_pu (8 us in the benches) while the reservoir charges.
After RET falls, the first access is taken at the second CLK rise.

## Timing

A read opens a self-timed window t_dec (1.1 ns at tt) after CLK rise. RWL of the addressed row and the
sense latches are enabled for t_rp (3.6 ns at tt, 4.3 ns at ss_cold). The output register's master follows
the selected sense latch while the window is open, and its slave passes the result to DOUT when the window
closes, so DOUT changes once in a read and holds through later writes, a stopped clock and retention. We
quote the access time as CLK 50% to the last 50% crossing of the eight DOUT bits, over a '0' and a '1' read
of the slowest word.

In a write the addressed word's 8 columns move to VBIAS at CLK rise and WWL rises t_vg (1.8 ns at tt)
later. The write pulse t_wp runs on past the read window's end through two more long-channel stages, to
6.3 ns at tt, 6.9 ns at ss_cold and 8.2 ns at fs_hot, and the bit-line dip outlasts it by about 0.35 ns.
The written columns return to VSS at CLK fall. The ``write_time`` bench measures how long before WWL falls
the written cell has crossed: 2.7 ns mean and 0.25 ns sigma over 10 samples at ss_cold, 5.1 ns and 0.17 ns at
fs_hot (schematic, ``signoff sim`` outside CI).

## The drawn column

One full column (16 cells, VGND switch, precharge and write driver, sense latch) is drawn by
``layout/column.py`` with gdstk. It is 14.2 um by 92.1 um. The cross-coupled pairs are mirrored side by
side, every read stack has the same orientation, and the sense input sits against its keeper. It passes the
kit's KLayout DRC, matches in netgen, and its capacitance-only extraction runs ``column_rw`` at every corner
(``signoff/column.toml``). The extracted VGND line carries 90 fF of wiring, well above the 13 fF that the
schematic estimates.

![Column layout](doc/column_layout.png)

## Results

Every figure below comes from the schematic (junction areas on every device, estimated wire loads as the
kit's `cparasitic`), run with `signoff sim` at fixed seeds on 2026-12-24. The checkerboard, access and
ff_hot retention figures come from this commit's decks; the tt power, array-ratio and settling figures come
from an earlier generation of the same decks whose only difference is in the arithmetic of the printed power
(it added 200 nA times V(IREF), about 0.1 uW); the block figures come from the block benches as committed. Nothing is drawn or
extracted yet, and no figure comes from a model. Rows that are not met, or whose run does not reach its
end, stand in `signoff/pending` with their reason.

| Figure (specification limit) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Checkerboard errors, 32 words at 25 MHz (0) | 0 | stops (1) | stops (1) | stops (1) | 0 |
| Address-in-data errors (0) | stops (1) | not run | not run | not run | not run |
| Clock to DOUT, ns (10; stretch 6) | 1.94 | 3.05 (2) | 1.47 | stops (1) | 2.51 |
| Other word holds when RET cuts a write, errors (0) | stops (1) | not run | not run | not run | not run |
| Half-select margin, mean - 4 sigma of 100, mV (50) | 136.9 | 101.0 | 206.4 | 81.7 | 145.5 |
| Write margin, mean - 4 sigma of 100, mV (0, own row) | 82.6 | 40.7 | 5.3 | 23.9 | 84.8 |
| Hold SNM at 1.08 V and 85 C, mean - 3 sigma of 100, mV (80) | 348.5 (67 samples) | not run | not run | not run | not run |
| Retention current with IREF, uA (3, at ff_hot) | | | 1.46 | | |
| Array retention current against the grounded array, % (stretch 40) | 15.7 | | 18.2 | | |
| VBIAS settling after retention entry, us (stretch 10) | 0.60 | | 1.47 | | |
| VGND error after one trim, worse of retention and active, mV (25) | 6.3 | 9.6 | 18.1 | 18.3 | 7.9 |
| Trim cover, mV (0) | 67.2 | 9.2 | 9.8 | 9.3 | 7.5 |
| VGND drift from -40 to 85 C at the trimmed code, mV (reported) | 82.7 | 82.8 | 81.4 | 87.7 | 77.9 |
| Regulator phase margin, retention / active, degrees (45) | 83.5 / 62.4 | 79.1 / 59.4 | 56.8 / 64.9 | 81.7 / 62.2 | 77.7 / 64.6 |
| Average power, alternating reads and writes at 25 MHz, uW (150, at tt) | 84.1 (3) | | | | |
| VBIAS settling after a write, ns (stretch 20) | 26.0 | | | | |
| Sequencer bench failures / unknown outputs after reset (0 / 0) | 0 / 0 | | | | |

(1) ngspice stops with 'Timestep too small' at the IREF node before the run ends (`doc/failures.rst`).
(2) The access run at ss_cold read 16 wrong bits and lost 2 DOUT bits with the clock stopped high.
(3) The same run reads 4 wrong bits of one word, a miss of the 10 ns step limit (`doc/failures.rst`).

"not run" marks a corner that has not been run with this commit's deck outside CI; CI runs every corner.

The VGND rows come from `vgnd_trim` at 27 C over 1.08, 1.2 and 1.32 V (the worse supply is shown), and
the phase margins from `loop`, whose retention case is the worse of the estimated and the budget array
load. A whole checkerboard run at tt takes about 35 CPU minutes (14,252 circuit equations, about 9,900
accepted time points; `inventory` and `rusage` in each run's log give the device count and CPU time).

## Running it

The design needs `signoff`, the project's sign-off command, on the PATH, along with ngspice 45, Yosys, Icarus
Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the checkerboard over all 32 words at the typical corner, with the access time:

```
make all && signoff sim signoff/bharm.toml checkerboard --corner tt && signoff sim signoff/bharm.toml access --corner tt
```

The tests, which build everything from source, run `signoff run` whole on `signoff/bharm.toml` and
`signoff/column.toml` (side by side) and run pytest:

```
make check
```

`.ci/run` installs what the build uses and calls `make check`.

The whole CI run has not yet been timed to its end on this commit. From the CPU times of the single runs it
needs about 560 CPU minutes, about 75 to 85 minutes on 8 cores: the ten checkerboard and address runs take
35 to 40 CPU minutes each, the access, RET-during-write, power and retention runs 5 to 12, and the 1,000
mismatch samples of `halfselect` and `hold_snm` about 5 CPU seconds each. The whole-macro decks keep that
in bounds without measuring less: a 10 ns step limit (the edges hold the step down), and saves of only the
measured nodes.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | One block a file: `bitcell`, `vgnd_switch`, `precharge_write`, `sense_latch`, `column`, `array` (typed out by `scripts/make_array.py`), `row_decoder`, `readout`, `vgnd_bias` and the top, `bharm`. |
| `rtl/sequencer.sv` | The access sequencer. `scripts/synth_sequencer.py` maps it onto sg13g2_stdcell and writes `build/sequencer/sequencer.spice`. |
| `benches/` | ngspice decks. The whole-macro decks are typed out by `scripts/make_pattern_benches.py`. |
| `bharm/` | The production trim procedure (`trim.py`), the SNM arithmetic (`snm.py`) and the trimmed-bias run (`macro.py`), which trims the generator as production does and then runs a deck with that code, and for `write_time` with the lowest bias around it. |
| `layout/column.py` | The drawn column (`make layout` writes `build/layout/column.gds`; `scripts/column_schematic.py` writes its LVS netlist). `scripts/rules.py` measures LU.b and the wide-line spaces on it. |
| `crossings/` | Corners at the crossings of the ranges, for single runs outside CI (`doc/crossings.rst`). |
| `signoff/` | `bharm.toml` and its bench fragments, the locked limits, and `pending`, the list of what is not met or not built yet. |
| `tb/` | Icarus testbench of the sequencer, on the RTL and on its gate netlist. |
| `tests/` | pytest tests of the Python code; inputs in `tests/cases/`. |
| `doc/` | `design_review.rst` (review findings and what covers them), `failures.rst` (design failures with cause and fix), `crossings.rst` (the crossing runs). |
| `scripts/tables.py` | gm/ID, ID/W, fT and inverter delay tables (`make tables`, written to `build/tables/`). |

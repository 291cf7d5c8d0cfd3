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

## Results

RESULTS_TABLE

## Running it

The design needs `signoff`, the project's sign-off command, on the PATH, along with ngspice 45, Yosys, Icarus
Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the checkerboard over all 32 words at the typical corner, with the access time:

```
make all && signoff sim signoff/bharm.toml checkerboard --corner tt && signoff sim signoff/bharm.toml access --corner tt
```

The tests, which build everything from source, run `signoff run signoff/bharm.toml` whole and run pytest:

```
make check
```

`.ci/run` installs what the build uses and calls `make check`.

CI_TIME

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | One block a file: `bitcell`, `vgnd_switch`, `precharge_write`, `sense_latch`, `column`, `array` (typed out by `scripts/make_array.py`), `row_decoder`, `readout`, `vgnd_bias` and the top, `bharm`. |
| `rtl/sequencer.sv` | The access sequencer. `scripts/synth_sequencer.py` maps it onto sg13g2_stdcell and writes `build/sequencer/sequencer.spice`. |
| `benches/` | ngspice decks. The whole-macro decks are typed out by `scripts/make_pattern_benches.py`. |
| `bharm/` | The production trim procedure (`trim.py`), the SNM arithmetic (`snm.py`) and the whole-macro run (`macro.py`), which trims the generator as production does and then runs the macro deck with that code. |
| `signoff/` | `bharm.toml` and its bench fragments, the locked limits, and `pending`, the list of what is not met or not built yet. |
| `tb/` | Icarus testbench of the sequencer, on the RTL and on its gate netlist. |
| `tests/` | pytest tests of the Python code; inputs in `tests/cases/`. |
| `doc/` | `design_review.rst` (review findings and what covers them), `failures.rst` (design failures with cause and fix). |
| `scripts/tables.py` | gm/ID, ID/W, fT and inverter delay tables (`make tables`, written to `build/tables/`). |

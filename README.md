# Edeon

Edeon is a 16-word by 16-bit single-port 6T SRAM macro for the scratch memory of a SKY130 microcontroller. It is built from the kit's `nfet_01v8` and `pfet_01v8` devices and runs from 1.62 to 1.98 V and -40 to 125 C on a 100 MHz clock. A read starts at the rising clock edge, and `dout` is valid within 5 ns.

A replica column times every access. Four replica cells, each with its storage node tied low, discharge the replica bitline `rbl` four times faster than a data cell discharges its bitline. When `rbl` crosses the trip inverter, the timer cuts the amplifier inputs off the bitlines, ends the wordline and fires the 16 latch-type sense amplifiers, so the sense instant follows the real bitlines over process, supply and temperature without a tuned delay chain.

## Block diagram

```
 clk rst_n ce we wmask[1:0] addr[3:0] din[15:0]
      |
 +-----------------+ acc_q, we_q, wmask_q[1:0]  done
 |   edeon_front   |---------------------------------------------+
 | registers, kit  | addr_q[3:0]           din_q[15:0]            |
 | clock gate      |------+                    |                  |
 +-----------------+      |                    |                  |
                          v                    |                  |
 +----------------+  wl[15:0]  +---------------------+----------+ |
 | edeon_decoder  |----------->| 15 x edeon_column   |edeon_unit| |
 | predecoders,   |   rwl ---->| 16 cells, precharge |bit 15 and| |
 | 17 drivers     |----------->|                     | replica  | |
 +----------------+            +---------------------+----------+ |
        ^ wl_en                  bl, blb (16 pairs)      rbl |    |
        |                              |                     |    |
 +----------------+ sae, we_en[1:0],   v                     |    |
 |                |  pre_b             v                     |    |
 |  edeon_timer   |-----------> 16 x edeon_io, drawn         |    |
 | trip, latch,   |        write driver, sense amplifier,    |    |
 | enables        |<---------------- dout latch and driver   |    |
 +----------------+ amplifier 0      |                       |    |
   ^    |                        dout[15:0]                  |    |
   |    +------------------------------------------------------+--+
   +---------------------------- rbl -----------------------+
```

| Block | File | Contents |
|---|---|---|
| `edeon_bitcell` | `cells/edeon_bitcell.spice` | 6T cell, 0.42/0.15 access, 0.84/0.15 pull-down, 0.42/0.3 pull-up |
| `edeon_replica_cell` | `cells/edeon_replica_cell.spice` | the bitcell with `q` tied to `vss` |
| `edeon_precharge` | `cells/edeon_precharge.spice` | two 0.42/0.15 precharge PMOS, one a bitline, no equaliser |
| `edeon_replica_precharge` | `cells/edeon_replica_precharge.spice` | one 0.42/0.15 precharge PMOS on `rbl`; the replica column's `rblb` is read by nothing and has none |
| `edeon_column` | `cells/edeon_column.spice` | 16 bitcells, precharge, estimated wire load |
| `edeon_unit` | `cells/edeon_unit.spice`, drawn by `layout/edeon_unit.py` | column 15 beside the replica column, each with its precharge; drawn and simulated as extracted |
| `edeon_predecoder` | `cells/edeon_predecoder.spice` | 2-to-4 NAND2 predecoder |
| `edeon_predecoder3` | `cells/edeon_predecoder3.spice` | 3-to-8 NAND3 predecoder, for the model's paths of 32 and 64 rows |
| `edeon_wordline_driver` | `cells/edeon_wordline_driver.spice` | NAND3 of two predecoded lines and `wl_en`, inverting driver |
| `edeon_replica_driver` | `cells/edeon_replica_driver.spice` | the wordline driver at half size for `rwl`, which carries half a data wordline's load |
| `edeon_decoder` | `cells/edeon_decoder.spice` | two predecoders, 16 wordline drivers, the replica wordline driver |
| `edeon_timer` | `cells/edeon_timer.spice` | trip inverter and latch, abort latch set by reset, `rbl` keeper, `wl_en`, `sae`, `isolate`, `write_go` (held low on reads), `we_en0` and `we_en1` (one a byte, each gated by its mask bit), `pre_b`, `done` |
| `edeon_write_driver` | `cells/edeon_write_driver.spice` | NMOS pull-down on its byte's write enable, cross-coupled PMOS hold |
| `edeon_sense_amp` | `cells/edeon_sense_amp.spice` | StrongARM latch with NMOS inputs behind PMOS isolation devices that turn off at the replica trip, no trim |
| `edeon_dout` | `cells/edeon_dout.spice` | NAND set-reset latch cleared by `rst_n`, armed only by a rise of `sae` after reset, set pull-up and clear stack of 0.84 um for the drawn wire, 2/0.84 um output driver |
| `edeon_io` | `cells/edeon_io.spice`, drawn by `layout/edeon_io.py` | write driver, sense amplifier and `edeon_dout`; drawn at the column pitch and simulated as extracted in all 16 columns |
| `edeon_core` | `cells/edeon_core.spice` | the array, decoder, timer and 16 `edeon_io`; bits 0 to 7 on `we_en0`, bits 8 to 15 on `we_en1` |
| `edeon_front` | `logic/edeon_front.sv` | input registers, synthesised with the kit's clock gate on the `din` and `wmask` registers and routed by the stock OpenROAD flow (`doc/flow.rst`) to `cells/edeon_front.spice` |
| `edeon_sram16x16` | `cells/edeon_sram16x16.spice` | the macro |

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 100 MHz clock; the rising edge samples the inputs and starts an access |
| `rst_n` | input | active-low asynchronous reset; clears the registers and `dout` and ends an access under way |
| `ce` | input | chip enable |
| `we` | input | 1 writes, 0 reads |
| `wmask[1:0]` | input | byte write mask, sampled with `we`: on a write, bit 0 writes `din[7:0]` and bit 1 writes `din[15:8]`; a masked byte keeps its data; a read ignores it |
| `addr[3:0]` | input | word address |
| `din[15:0]` | input | write data |
| `dout[15:0]` | output | read data, held until the next read; 0 after reset; each bit drives 10 fF |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Results

Every row below comes from the clean-clone run of `.ci/run` on commit 0d41ac8 (`signoff run` on both configurations), on the transistors with the extracted column: column 15 and the replica column are the drawn `edeon_unit`, extracted with its wiring capacitance, and the other blocks are schematics with estimated wire loads, with the input registers as routed by the stock OpenROAD flow. The mismatch rows are on the schematic. That run took 26 minutes 54 seconds on 8 cores, with the specification check 22.9 minutes and the fault check 3.1 minutes, and `read_energy` is the only open row. The datasheet, `doc/datasheet.rst`, gives the results over every corner with the model, the read energy and the standby current by block.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Checkerboard and inverse, wrong bits | 0 | 0 | every corner |
| Read access, extracted column | at most 5 ns | 2.94 ns | `ss_1v62_m40c` |
| Bitline split when the isolation turns off, extracted column | at least 100 mV | 632 mV | `fs_1v62_125c` |
| Read energy, extracted column | at most 3 pJ | 3.28 pJ (missed, out of reach) | `tt_1v80_27c` |
| Sense offset sigma, 50 samples | at most 15 mV | 9.00 mV | `tt_1v80_27c` |
| Read noise margin, mean - 3 sigma, 30 samples a corner | at least 80 mV | 194 mV | `sf_1v62_125c` |
| Standby current (stretch) | at most 10 uA | 22.7 uA (missed) | `ff_1v98_125c` |
| Model access against the transistors, 16x16 | at most 10% | 0.27% (1.911 against 1.906 ns) | `tt_1v80_27c` |
| Logic bench around `edeon_front` and the model, failed checks | 0 | 0 | no corner |
| Reset test, unknown outputs, RTL and routed gates | 0 | 0 | no corner |
| Routing violations of `edeon_front` | 0 | 0 | stock flow |
| Setup and recovery slack, 5% derate | at least 0 ns | 0.093 ns | slow Liberty |
| Hold and removal slack, 5% derate | at least 0 ns | 0.027 ns | slow Liberty |
| Byte write, wrong bits (own row) | 0 | 0 | every corner |
| Precharge overlap (own row) | at most 0 ps | 0 ps | every corner |
| Write flip, share of the wordline pulse (own row) | at most 0.5 | 0.37 | `fs_1v62_125c` |
| Outputs set after a reset that aborts a read (own row) | 0 | 0 | every corner |
| Last amplifier resolved before the precharge, schematic (own row) | at least 0 ps | 382 ps | `ff_1v98_125c` |
| Model access against the 16x16 transistor path (own row) | at most 10% | 1.38% (2.341 against 2.309 ns) | `sf_1v62_125c` |
| Model access (own row) | at most 5 ns | 2.92 ns | `ss_1v62_m40c` |
| Replica trip to `sae`, the model's part at 16x16 (own row) | at most 0.4 ns | 0.183 ns | `tt_1v80_27c` |
| Unit alone: bit 15 split when `rbl` crosses vdd/2, `edeon_unit` | at least 100 mV | 175 mV | `fs_1v62_125c` |

The `pattern` and `byte_write` benches at each corner, from the same run:

| Corner | Wrong bits | Access (ns) | Split (mV) | Kick (mV) | Swing (mV) | Write flip | Energy (pJ) | Time points | Analysis (s) | `byte_write` wrong bits | `byte_write` access (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_1v80_27c` | 0 | 1.96 | 831 | 76 | 1730 | 0.32 | 3.28 | 9,066 | 1,124 | 0 | 2.00 |
| `ss_1v62_m40c` | 0 | 2.94 | 972 | 60 | 1605 | 0.29 | 2.60 | 8,711 | 1,202 | 0 | 3.02 |
| `ff_1v98_125c` | 0 | 1.57 | 785 | 86 | 1868 | 0.29 | 4.66 | 9,332 | 1,128 | 0 | 1.60 |
| `sf_1v62_125c` | 0 | 2.39 | 728 | 73 | 1548 | 0.29 | 2.66 | 8,721 | 1,118 | 0 | 2.42 |
| `fs_1v62_125c` | 0 | 2.52 | 632 | 65 | 1360 | 0.37 | 2.74 | 8,682 | 1,103 | 0 | 2.60 |

Split is the smallest difference of the column 15 bitlines when `isolate` crosses vdd/2 and the amplifier inputs are cut off, and kick the largest drop of the high column 15 bitline from that moment until the precharge starts. The amplifiers no longer reach the bitlines, and the cause of the remaining drop was not traced. Swing is the largest drop of a column 15 bitline from vdd when the wordline falls. The limit on read energy applies at `tt_1v80_27c` only. The five `pattern` runs ran side by side on one thread each and took 18 to 20 minutes; `byte_write` took 3.5 to 5.5 minutes a corner. `byte_write` writes words 5 and 10 a byte at a time under the masks 01 and 10, with the masked byte's `din` the inverse of what it holds and a write of the other byte between each write and its read, then both bytes under the mask 11, and reads each word back. Its slowest read is the first after reset, with every output rising, which `pattern` does not make.

The sign-off plants five faults, each in a copy of the project, and expects its row to fail: the bitcell pull-down drawn no wider than its access device (`read_noise_margin`), the unit drawn without one bitline contact (LVS of `edeon_unit`), the sense-enable driver drawn ten times too long (`sense_delay`), the write strobe registered without chip enable (the logic bench), and the two byte write enables crossed in the core (`byte_write` at `ff_1v98_125c`, the row `byte_write_one_corner`). In the same run each was caught: the logic bench counted 505 failures, the read noise margin fell to 14.0 mV at `sf_1v62_125c`, the model's trip-to-`sae` part rose to 2.13 ns, LVS of the unit failed, and `byte_write` read 16 wrong bits at `ff_1v98_125c`.

The read energy row is out of reach in this architecture after three recorded attempts, and the locked limits carry it as such. It is still run, printed as missed, and kept in `signoff/pending` with its best figure, 3.28 pJ in `pattern` at `tt_1v80_27c` on commit 0d41ac8. The last four energy trims found in the netlists took it from 3.44 pJ: precharge devices of 0.42 um with no equaliser and a precharge cell of its own on the replica bitline, isolation devices of 0.64 um, `write_go` held low on reads, and the replica wordline driver at half size (design notes, "Energy trims of the read path" and "Read energy after the byte mask"). Its floor lies in the array and the timer. A bitline of 16 cells is light, so the charge of a read is the cell current times the time the wordline is open, and a lighter bitline or a weaker cell barely lowers it. The timer's global nets `sae`, `wl_en` and `isolate` are the gate loads of 16 or 17 blocks, set by the offset and the end of the wordline. The byte mask's registers sit behind the write clock gate with `din`, so a read clocks no more registers than before.

The timing model's equations follow the load that each part of the read path drives, counted from the array's rows and columns, so you can ask it for another shape. It reads the 16x16 macro 0.27% late at `tt_1v80_27c` and the 16x16 transistor path 1.1 to 1.4% late at every corner, and takes the byte mask. Outside CI, `make model-large` held it against 32x32 and 64x64 transistor paths at `tt_1v80_27c` and `ss_1v62_m40c` (commit 0e4d8d2, and again with the same figures on commit 9d00960), before the energy trims changed the precharge, the isolation and the replica driver; those paths were not run again. Both read the right word, so the timer then served a 64x64 array at those corners, and the model read them 4 to 6% and 10 to 14% late, so above 16x16 it is a pessimistic estimate (`doc/model.rst`).

The corners outside CI are recorded in `doc/crossings.rst` (seven crossings of process, supply, temperature and wire load, every block's shortest bench with `byte_write`), and 300 mismatch samples of the offset and the read noise margin at their worst corners in `doc/mismatch.rst` (offset sigma 8.65 mV at `ss_1v62_m40c`), both run on commit 5f9d711, whose circuits are those of the table above. Every row held at the crossings. Two budget figures missed: the amplifier resolved 100 mV in 559.2 ps at `ss_1v62_125c` against 500 ps, and the output edges took up to 219 ps against the first design's 150 ps at five of the seven corners, though the output settles within the second design's 0.8 ns.

![One read at the typical corner](doc/read_waveform.png)

The plot is read 48 of the `pattern` run at `tt_1v80_27c` (word 15, 0xAAAA) in the clean-clone CI run on commit 0d41ac8, with column 15 extracted, drawn by `scripts/plot_read.py` from the run's waveforms, which are saved every 0.1 ns. Read off those waveforms at vdd/2, `rwl` rises 0.85 ns after the clock edge and the wordline of word 15 at 0.86 ns, while the replica bitline `rbl` falls (0.90 ns). `isolate` rises at 1.02 ns and cuts the amplifier inputs off the bitlines, the wordline falls and `sae` rises at 1.16 ns, and `dout15` crosses vdd/2 at 1.74 ns. The low bitline bottoms out near 0.36 V and no longer dips when `sae` fires, since the isolation keeps the amplifier's kick off the bitlines. `rbl` dips below ground as `rwl` falls; with a 1 ps step the dip was -27 mV on the circuits before the energy trims, and the deeper dip of the plot comes from the bench's 0.1 ns step (design notes, "Replica bitline below ground").

## Drawn unit

![The drawn unit](doc/edeon_unit_layout.png)

`layout/edeon_unit.py` draws `edeon_unit` through `klayout.db` under the kit's ordinary logic rules: the 16 cells of column 15 beside the 16 replica cells, in mirrored rows that share contacts and rails, with the two precharge blocks at the top and every port labelled on metal. The device sizes come from one table at the top of the script, which matches `cells/`, so a re-size redraws by running it again. `make layout` writes the GDS into `build/layout/`; it is not committed.

| Figure | Value |
|---|---|
| Cell | 5.53 um wide, 1.55 um high |
| Unit | 14.06 um by 26.88 um, 377.9 um2 |
| DRC, KLayout and Magic | no violation |
| LVS | 195 devices and 23 ports match |
| Wiring capacitance, extracted | 90.7 fF |
| Bit 15 split when `rbl` crosses vdd/2 | 175 to 220 mV over the five corners (at least 100 mV) |

The figures come from `signoff run signoff/edeon_unit.toml` in the same clean-clone run as the results above (commit 0d41ac8). The precharge at the top has two 0.42 um devices on `bl` and `blb` and one on `rbl`, and none on `rblb`, which nothing reads. `signoff/edeon.toml` simulates the unit as extracted, with capacitance only, inside the otherwise schematic macro.

## Running it

You need the machine's tools: `signoff` (the project's sign-off command; only its last line `SIGNOFF PASS` means signed off), ngspice, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Icarus Verilog (`iverilog`, `vvp`), Magic and netgen (which `signoff` runs for the drawn unit), Python 3 with numpy, pytest, matplotlib and the `klayout` module, and the SKY130 kit under `$PDK_ROOT`.

Run the main job, the `pattern` bench at the typical corner:

```
make sim BENCH=pattern CORNER=tt_1v80_27c
```

It takes about 20 minutes on one thread and prints each figure and each row at that corner. `signoff sim` ends with exit status 1 when a row is missed, so while `read_energy` is open this command ends with an error from `make` after printing `read_energy, missed` (3.28 pJ against 3 pJ on commit 0d41ac8, where every other row at that corner was met).

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make check` synthesises and routes the input registers, builds the drawn unit's GDS and the generated benches from source, extracts the unit, and then runs the project's own tests beside `signoff run` on every configuration in `signoff/`, the configurations side by side (`signoff/edeon.toml` for the macro and `signoff/edeon_unit.toml` for the drawn unit). Rows that are not met yet are listed in `signoff/pending`, so the run ends `SIGNOFF OPEN` until they are. `make names` lists the benches and corners that `make sim` accepts. Each ngspice run of a macro deck takes 2.7 to 3.1 GiB, so `make signoff` gives each signoff run as many jobs as the memory holds at 3.2 GiB a job, and no more than the cores (`SIGNOFF_JOBS`, 7 on a machine with 24 GB and 8 cores).

Five more targets are run by hand, outside CI:

| Target | What it does |
|---|---|
| `make crossings` | runs each block's shortest bench at the seven crossing corners of `crossings/edeon_crossings.toml` and writes `doc/crossings.rst`; that configuration also holds `pattern_short`, six cycles of the macro for quick runs (`make sim CONFIG=crossings/edeon_crossings.toml BENCH=pattern_short`), which no row of the sign-off reads |
| `make mismatch` | runs `offset` and `rsnm` with 300 samples at the corner where each is worst and writes `doc/mismatch.rst` |
| `make model-large` | fits the model on the 4x4 and 8x8 paths and holds it against 32x32 and 64x64 transistor paths at `tt_1v80_27c` and `ss_1v62_m40c` (about 9 minutes on two cores; `doc/model.rst`) |
| `make layout-plot` | draws `doc/edeon_unit_layout.png` from the unit's GDS |
| `make datasheet-plots RUN=...` | draws the datasheet's plots of access and split at each corner and of the mismatch samples, from the last `signoff run` and `make mismatch`, with `RUN` naming those runs under each plot |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the script that draws `edeon_unit` through `klayout.db`, and its plot |
| `crossings/` | the configuration of the crossing corners and of `pattern_short`, run by `make crossings` only |
| `logic/` | SystemVerilog of `edeon_front` and its Yosys script; the logic bench, the reset test and the `logic` bench script in `logic/bench/` (`doc/logic.rst`) |
| `model/` | the real-number SystemVerilog model of the macro and its access testbench, the read path writer, the fit and the `model` bench (`doc/model.rst`) |
| `flow/` | the OpenROAD flow settings, constraints and hooks of `edeon_front`, the script that runs the flow, the netlist writer for the routed registers and the `flow` bench (`doc/flow.rst`) |
| `benches/` | ngspice benches; `pattern*.sp`, `byte_write.sp`, `standby.sp`, `reset_read.sp` and `energy.sp` are generated by `scripts/make_benches.py` |
| `scripts/` | what the benches share: the bench generator, the measurement scripts, the crossing and mismatch records, and the plots |
| `tests/` | tests of the measurement and record scripts, of the `pattern` sequence and of the nodes that the macro decks probe, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design review, design notes, guides to the model, logic and flow, the crossing and mismatch records (generated, with their causes in `doc/causes/`) and plots |

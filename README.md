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

Every row below comes from the clean-clone run of `.ci/run` on commit 93778ef (`signoff run` on the three configurations), on the transistors with the drawn bit slice extracted: column 15 and the replica column are the drawn `edeon_unit`, and all 16 copies of the column periphery are the drawn `edeon_io`, each extracted with its wiring capacitance. The other blocks are schematics with estimated wire loads, with the input registers as routed by the stock OpenROAD flow. signoff labels the rows of `signoff/edeon.toml` "on the schematic", the wording of its kind `models`; its run folders hold the extracted netlists of both drawn cells. That run took 18 minutes 26 seconds on 8 cores, with the specification check 15.3 minutes and the fault check 2.4 minutes, and `read_energy` is the only open row. The datasheet, `doc/datasheet.rst`, gives the results over every corner with the model, the read energy and the standby current by block.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Checkerboard and inverse, wrong bits | 0 | 0 | every corner |
| Read access, extracted slice | at most 5 ns | 3.02 ns | `ss_1v62_m40c` |
| Bitline split when the isolation turns off, extracted slice | at least 100 mV | 672 mV | `fs_1v62_125c` |
| Read energy, extracted slice | at most 3 pJ | 4.44 pJ (missed, out of reach) | `tt_1v80_27c` |
| Sense offset sigma, 50 samples, extracted periphery | at most 15 mV | 14.29 mV | `tt_1v80_27c` |
| Read noise margin, mean - 3 sigma, 30 samples a corner | at least 80 mV | 194 mV | `sf_1v62_125c` |
| Standby current (stretch) | at most 10 uA | 25.9 uA (missed) | `ff_1v98_125c` |
| Model access against the transistors, 16x16 | at most 10% | 0.48% | `tt_1v80_27c` |
| Logic bench around `edeon_front` and the model, failed checks | 0 | 0 | no corner |
| Reset test, unknown outputs, RTL and routed gates | 0 | 0 | no corner |
| Routing violations of `edeon_front` | 0 | 0 | stock flow |
| Setup and recovery slack, 5% derate | at least 0 ns | 0.093 ns | slow Liberty |
| Hold and removal slack, 5% derate | at least 0 ns | 0.027 ns | slow Liberty |
| Byte write, wrong bits (own row) | 0 | 0 | every corner |
| Precharge overlap (own row) | at most 0 ps | 0 ps | every corner |
| Split at the amplifier's inputs when `sae` fires, bit 15 (own row) | at least 100 mV | 278 mV | `sf_1v62_125c` |
| Write flip, share of the wordline pulse (own row) | at most 0.5 | 0.38 | `fs_1v62_125c` |
| Outputs set after a reset that aborts a read (own row) | 0 | 0 | every corner |
| Last amplifier resolved before the precharge, extracted periphery (own row) | at least 0 ps | 345 ps | `ff_1v98_125c` |
| Model access against the 16x16 transistor path (own row) | at most 10% | 0.65% | `ff_1v98_125c` |
| Model access (own row) | at most 5 ns | 2.91 ns | `ss_1v62_m40c` |
| Replica trip to `sae`, the model's part at 16x16 (own row) | at most 0.4 ns | 0.240 ns | `tt_1v80_27c` |
| Unit alone: bit 15 split when `rbl` crosses vdd/2, `edeon_unit` | at least 100 mV | 175 mV | `fs_1v62_125c` |
| Periphery alone: `sae` to `dout` with a 100 mV split, `edeon_io` | at most 1.3 ns | 1.256 ns | `ss_1v62_m40c` |

The `pattern` and `byte_write` benches at each corner, from the same run, with the figures of the schematic slice in brackets (the clean-clone CI run on commit 0d41ac8, the last before the slice was drawn, whose `edeon_io` carried estimated wire on `sae`, `isolate` and the write enables and none inside):

| Corner | Wrong bits | Access (ns) | Split (mV) | Split at the amplifier (mV) | Kick (mV) | Swing (mV) | Write flip | Energy (pJ) | Time points | Analysis (s) | `byte_write` wrong bits | `byte_write` access (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_1v80_27c` | 0 (0) | 2.03 (1.96) | 940 (831) | 394 (not measured) | 62 (76) | 1604 (1730) | 0.31 (0.32) | 4.44 (3.28) | 8,928 (9,066) | 683 (1,124) | 0 (0) | 2.05 (2.00) |
| `ss_1v62_m40c` | 0 (0) | 3.02 (2.94) | 1025 (972) | 349 (not measured) | 55 (60) | 1533 (1605) | 0.28 (0.29) | 3.52 (2.60) | 8,634 (8,711) | 802 (1,202) | 0 (0) | 3.04 (3.02) |
| `ff_1v98_125c` | 0 (0) | 1.61 (1.57) | 903 (785) | 334 (not measured) | 63 (86) | 1712 (1868) | 0.37 (0.29) | 6.25 (4.66) | 9,207 (9,332) | 676 (1,128) | 0 (0) | 1.61 (1.60) |
| `sf_1v62_125c` | 0 (0) | 2.44 (2.39) | 856 (728) | 278 (not measured) | 62 (73) | 1429 (1548) | 0.28 (0.29) | 3.64 (2.66) | 8,616 (8,721) | 713 (1,118) | 0 (0) | 2.48 (2.42) |
| `fs_1v62_125c` | 0 (0) | 2.57 (2.52) | 672 (632) | 319 (not measured) | 54 (65) | 1173 (1360) | 0.38 (0.37) | 3.68 (2.74) | 8,668 (8,682) | 640 (1,103) | 0 (0) | 2.61 (2.60) |

Split is the smallest difference of the column 15 bitlines when `isolate` crosses vdd/2 and the amplifier inputs are cut off, and the split at the amplifier the smallest difference of bit 15's two amplifier inputs, behind the isolation, when `sae` crosses vdd/2 (own row, first run with the drawn slice). Kick is the largest drop of the high column 15 bitline from the cut until the precharge starts; its parts were traced on one read at `tt_1v80_27c` with a 1 ps step: the falling wordline about 26 mV, the write driver's hold device about 8 mV and the falling `pre_b` 14 to 15 mV, and the amplifier none (design notes, "High bitline after the cut"). Swing is the largest drop of a column 15 bitline from vdd when the wordline falls. The limit on read energy applies at `tt_1v80_27c` only. The five `pattern` runs ran side by side on one thread each with the KLU solver and spent 11 to 13 minutes each in analysis (18 to 20 minutes before the KLU solver); `byte_write` spent 2 to 3 minutes a corner. `byte_write` writes words 5 and 10 a byte at a time under the masks 01 and 10, with the masked byte's `din` the inverse of what it holds and a write of the other byte between each write and its read, then both bytes under the mask 11, and reads each word back. Its slowest read is the first after reset, with every output rising, which `pattern` does not make.

The drawn slice costs time and charge on the read path. Each copy of `edeon_io` carries 6.2 fF of `sae` wire, 3.3 fF more on each bitline, and 2 to 3.4 fF on each of the sense outputs, `q` and `q_b` of its output latch, all of which switch on a read. The output latch's set pull-up, clear stack and driver are twice as wide, and the timer's `sae` driver too, to keep `sae` to `dout` within 1.3 ns at `ss_1v62_m40c` (design notes, "Drawn periphery, second floorplan", "Drawn periphery, third draw" and "Drawn periphery, sae and the offset spread"). Access grew by up to 0.08 ns, and the read energy at `tt_1v80_27c` from 3.28 to 4.44 pJ.

The sign-off plants six faults, each in a copy of the project, and expects its row to fail: the bitcell pull-down drawn no wider than its access device (`read_noise_margin`), the unit drawn without one bitline contact (LVS of `edeon_unit`), the periphery drawn without the via of its latch cross-coupling (LVS of `edeon_io`), the sense-enable driver drawn 0.5 um long for 0.15 um (`sense_delay`), the write strobe registered without chip enable (the logic bench), and the two byte write enables crossed in the core (`byte_write` at `ff_1v98_125c`, the row `byte_write_one_corner`). In the same run each was caught: the logic bench counted 505 failures, the read noise margin fell to 14.0 mV at `sf_1v62_125c`, LVS of the unit and of the periphery failed, the model's trip-to-`sae` part rose to 0.784 ns at `tt_1v80_27c`, and `byte_write` read 16 wrong bits at `ff_1v98_125c`.

The read energy row is out of reach in this architecture after three recorded attempts, and the locked limits carry it as such. It is still run, printed as missed, and kept in `signoff/pending` with its figures: 3.28 pJ in `pattern` at `tt_1v80_27c` with the schematic slice (commit 0d41ac8), its best, and 4.44 pJ with the slice drawn (commit 93778ef). The last four energy trims found in the netlists took it from 3.44 pJ: precharge devices of 0.42 um with no equaliser and a precharge cell of its own on the replica bitline, isolation devices of 0.64 um, `write_go` held low on reads, and the replica wordline driver at half size (design notes, "Energy trims of the read path" and "Read energy after the byte mask"). Its floor lies in the array and the timer. A bitline of 16 cells is light, so the charge of a read is the cell current times the time the wordline is open, and a lighter bitline or a weaker cell barely lowers it. The timer's global nets `sae`, `wl_en` and `isolate` are the gate loads of 16 or 17 blocks, set by the offset and the end of the wordline, and now carry the drawn slices' wire. The byte mask's registers sit behind the write clock gate with `din`, so a read clocks no more registers than before.

The timing model's equations follow the load that each part of the read path drives, counted from the array's rows and columns, so you can ask it for another shape. It reads the 16x16 macro within 0.48% at `tt_1v80_27c` and the 16x16 transistor path within 0.65% at every corner, both with the extracted slice, and takes the byte mask. Outside CI, `make model-large` held it against 32x32 and 64x64 transistor paths at `tt_1v80_27c` and `ss_1v62_m40c` (commit 0e4d8d2, and again with the same figures on commit 9d00960), before the energy trims changed the precharge, the isolation and the replica driver; those paths were not run again. Both read the right word, so the timer then served a 64x64 array at those corners, and the model read them 4 to 6% and 10 to 14% late, so above 16x16 it is a pessimistic estimate (`doc/model.rst`).

The corners outside CI are recorded in `doc/crossings.rst` (seven crossings of process, supply, temperature and wire load, every block's shortest bench with `byte_write`, run on commit 5f9d711 with the schematic slice), and 300 mismatch samples of the offset and the read noise margin at their worst corners in `doc/mismatch.rst` (offset sigma 8.65 mV at `ss_1v62_m40c`, schematic, commit 5f9d711). Every row held at the crossings then. Two budget figures missed: the amplifier resolved 100 mV in 559.2 ps at `ss_1v62_125c` against 500 ps, and the output edges took up to 219 ps against the first design's 150 ps at five of the seven corners, though the output settled within the second design's 0.8 ns. The drawn slice's own row and the offset ran again at the seven crossings on commit 16ab585, the third draw: `sae` to `dout` took 0.55 to 1.29 ns (at most 1.3 ns), and the offset sigma over 50 samples 12.9 to 15.2 mV, over the 12 mV that the split budgets at every crossing and over the row's 15 mV, held at typical, at `ff_1v98_125c_wire_high`. The two wire-load crossings ran with nominal wire loads, since each deck's own `wire_scale` stands after the corner's value (`doc/causes/crossings.rst`).

![One read at the typical corner](doc/read_waveform.png)

The plot is read 48 of the `pattern` run at `tt_1v80_27c` (word 15, 0xAAAA) in the clean-clone CI run on commit 0d41ac8, with column 15 extracted and the schematic slice, drawn by `scripts/plot_read.py` from the run's waveforms, which are saved every 0.1 ns. It was not drawn again with the drawn slice. Read off those waveforms at vdd/2, `rwl` rises 0.85 ns after the clock edge and the wordline of word 15 at 0.86 ns, while the replica bitline `rbl` falls (0.90 ns). `isolate` rises at 1.02 ns and cuts the amplifier inputs off the bitlines, the wordline falls and `sae` rises at 1.16 ns, and `dout15` crosses vdd/2 at 1.74 ns. The low bitline bottoms out near 0.36 V and no longer dips when `sae` fires, since the isolation keeps the amplifier's kick off the bitlines. `rbl` dips below ground as `rwl` falls; with a 1 ps step the dip was -27 mV on the circuits before the energy trims, and the deeper dip of the plot comes from the bench's 0.1 ns step (design notes, "Replica bitline below ground").

## Drawn unit

![The drawn unit](doc/edeon_unit_layout.png)

`layout/edeon_unit.py` draws `edeon_unit` through `klayout.db` under the kit's ordinary logic rules: the 16 cells of column 15 beside the 16 replica cells, in mirrored rows that share contacts and rails, with the two precharge blocks at the top and every port labelled on metal. The device sizes come from one table at the top of the script, which matches `cells/`, so a re-size redraws by running it again. `make layout` writes the GDS into `build/layout/`; it is not committed.

| Figure | Value |
|---|---|
| Cell | 5.53 um wide, 1.55 um high |
| Unit | 14.06 um by 26.88 um, 377.9 um2 |
| DRC, KLayout and Magic | no violation |
| LVS | 195 devices and 23 ports match |
| Wiring capacitance, extracted | 90.7 fF on commit 0d41ac8 |
| Bit 15 split when `rbl` crosses vdd/2 | 175 to 219 mV over the five corners (at least 100 mV) |

The figures come from `signoff run signoff/edeon_unit.toml` in the same clean-clone run as the results above (commit 93778ef), but for the wiring, which that run does not print. Its bitlines run to its bottom boundary, where the periphery's meet them. The precharge at the top has two 0.42 um devices on `bl` and `blb` and one on `rbl`, and none on `rblb`, which nothing reads. `signoff/edeon.toml` simulates the unit as extracted, with capacitance only, beside the extracted periphery.

## Drawn periphery

![The drawn column periphery](doc/edeon_io_layout.png)

`layout/edeon_io.py` draws `edeon_io`, the write driver, sense amplifier, output latch and driver of one bit, through `klayout.db` at the unit's column pitch of 5.53 um. You place 16 copies side by side, each under its column with the two boundaries touching, where its `bl` and `blb` meet the unit's bitlines in met2. `vdd`, `vss`, `sae`, `isolate`, `we_en` and `rst_n` run across the whole width so that the copies abut, and `din` and `dout` leave at the bottom edge. Bits 0 to 7 take `we_en0` and bits 8 to 15 `we_en1`, so cut the `we_en` line where the two bytes meet. From the top down the slice holds the write pull-downs, the hold devices, the isolation pair, the amplifier and its pfets, the output latch in two rows, and the write logic beside `din`.

The amplifier's matching decides the layout:

| Devices or nets | How they are drawn |
|---|---|
| isolation pfets, input pair, latch nfets | mirror pairs about the column's axis, current running down in both halves, a dummy at each end of each row, the inner nodes the same uncontacted diffusion |
| input pair | mirrored, not common-centroid: a cross-quad fits the width, but its two inputs would cross between the rows, and the sides would no longer carry the same wire |
| `bl`, `blb` | mirrored met2 of equal length down to the isolation pfets |
| `sae` | two mirrored spines; 0.569 fF to each sense output |
| `disarmed` | falls with `sae` on the first read after reset, so a vss poly line and supply stubs keep it off `sense_one_b` (9 aF against none on `sense_zero_b`) |

| Figure | Value |
|---|---|
| Slice | 5.53 um by 30.24 um, 167.2 um2 |
| DRC, KLayout and Magic | no violation |
| LVS | 43 devices and 12 ports match |
| Wiring capacitance, extracted | 61.20 fF |
| `sae` at vdd/2 to `dout` within 10% of vdd, 100 mV split, 10 fF (`io_resolution`) | 0.67 to 1.26 ns over the five corners (at most 1.3 ns) |

The figures come from `signoff run signoff/edeon_io.toml` in the clean-clone run above (commit 93778ef), which ends in SIGNOFF PASS with its planted fault caught. The `io_resolution` bench feeds the bitlines through 20 kohm from a column of 16 access devices and 4.3 fF of wire, loads `sae` and `isolate` with the other 14 slices' gates and extracted wire, and times four reads, of which the first after reset, which arms the output latch as it sets it, is the slowest. The layout was reviewed for matching and sense timing by a reader who had no part in it (`doc/design_review.rst`, cases 33 to 36). The offset sigma of the drawn slice is wider than the schematic's at the same sizes, 14.29 against 9.21 mV at `tt_1v80_27c`, and its cause was not found (design notes, "Offset spread wider on the drawn slice").

## Running it

You need the machine's tools: `signoff` (the project's sign-off command; only its last line `SIGNOFF PASS` means signed off), ngspice, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Icarus Verilog (`iverilog`, `vvp`), Magic and netgen (which `signoff` runs for the drawn unit and periphery), Python 3 with numpy, pytest, matplotlib and the `klayout` module, and the SKY130 kit under `$PDK_ROOT`.

Run the main job, the `pattern` bench at the typical corner:

```
make sim BENCH=pattern CORNER=tt_1v80_27c
```

It takes about 13 minutes on one thread and prints each figure and each row at that corner. `signoff sim` ends with exit status 1 when a row is missed, so while `read_energy` is open this command ends with an error from `make` after printing `read_energy, missed` (4.44 pJ against 3 pJ on commit 93778ef, where every other row at that corner was met).

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make check` synthesises and routes the input registers, builds the drawn unit's and periphery's GDS and the generated benches from source, extracts both, and then runs the project's own tests beside `signoff run` on every configuration in `signoff/`, the configurations side by side (`signoff/edeon.toml` for the macro, `signoff/edeon_unit.toml` for the drawn unit and `signoff/edeon_io.toml` for the drawn periphery). Rows that are not met yet are listed in `signoff/pending`, so the run ends `SIGNOFF OPEN` until they are. `make names` lists the benches and corners that `make sim` accepts. Each ngspice run of a macro deck takes 2.7 to 3.1 GiB, so `make signoff` gives each signoff run as many jobs as the memory holds at 3.2 GiB a job, and no more than the cores (`SIGNOFF_JOBS`, 7 on a machine with 24 GB and 8 cores).

Five more targets are run by hand, outside CI:

| Target | What it does |
|---|---|
| `make crossings` | runs each block's shortest bench at the seven crossing corners of `crossings/edeon_crossings.toml` and writes `doc/crossings.rst`; that configuration also holds `pattern_short`, six cycles of the macro for quick runs (`make sim CONFIG=crossings/edeon_crossings.toml BENCH=pattern_short`), which no row of the sign-off reads |
| `make mismatch` | runs `offset` and `rsnm` with 300 samples at the corner where each is worst and writes `doc/mismatch.rst` |
| `make model-large` | fits the model on the 4x4 and 8x8 paths and holds it against 32x32 and 64x64 transistor paths at `tt_1v80_27c` and `ss_1v62_m40c` (about 9 minutes on two cores; `doc/model.rst`) |
| `make layout-plot` | draws `doc/edeon_unit_layout.png` and `doc/edeon_io_layout.png` from the GDS files |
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

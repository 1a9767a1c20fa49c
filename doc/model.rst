Timing model
============

The macro has a real-number SystemVerilog model for logic simulation. ``model/edeon_sram16x16.sv`` has the macro's ports and holds the register RTL of ``logic/edeon_front.sv`` and ``edeon_core_model``. ``model/edeon_core_model.sv`` keeps the array as data and delays ``dout`` and ``done`` by times that follow one equation for each part of the read path. This page tells you how the equations are fitted to transistor simulations, how to run the fit, and what it gave.

Equations
---------

Each part of the read path is an intrinsic delay plus a slope times one load, the load that the part drives, counted from the circuit at the array's ``ROWS`` and ``COLUMNS``. The model takes its parameters by the names below, and ``edeon_core_model`` counts each load in a localparam of its own.

.. list-table:: Parts of the read path
   :header-rows: 1

   * - Part
     - Equation (ns)
     - Load
     - From
     - To
   * - Decode
     - max(``DECODE_NS + DECODE_NS_PER_GATE`` x (ROWS + 1), ``ADDRESS_NS``)
     - wordline drivers on ``wl_en``, with the replica's
     - clock edge at 50%
     - selected NAND3 output (``select_b``) at 50%
   * - Wordline
     - ``WORDLINE_NS + WORDLINE_NS_PER_PITCH`` x (COLUMNS + 1)
     - cell pitches of wire on ``rwl``
     - ``select_b``
     - ``rwl`` at 50%
   * - Replica
     - ``REPLICA_NS + REPLICA_NS_PER_CELL`` x ROWS
     - replica cells on ``rbl``
     - ``rwl`` at 50%
     - ``trip`` at 50%
   * - Sense
     - ``SENSE_NS + SENSE_NS_PER_COLUMN`` x COLUMNS
     - amplifiers and output latches on ``sae``
     - ``trip``
     - ``sae`` at 50%
   * - Output
     - ``OUTPUT_NS + OUTPUT_NS_PER_COLUMN`` x COLUMNS
     - amplifiers and output latches on ``sae``
     - ``sae``
     - last ``dout`` within 10% of vdd of its final level
   * - Restore (cycle)
     - ``RESTORE_NS + RESTORE_NS_PER_ROW`` x ROWS
     - replica cells on ``rbl``
     - ``trip``
     - ``done`` released (falling through 50%)

The model's access is the sum of the first five parts. Its cycle is the trip (decode, wordline and replica) plus the restore, or the access where that is longer.

Each load comes from the circuit:

- ``wl_en`` reaches the wordline drivers' NAND3 last by design, so the decode follows the ROWS + 1 NAND3 inputs on ``wl_en`` and its wire down the rows. The address path runs beside it through the predecoders. Its arrival at the NAND3 output, ``ADDRESS_NS``, comes from the decoder deck at the model's row count and the same corner, since neither fitted path holds a 3-to-8 predecoder. The decode is the later of the two, and the bench prints their margin.
- The access runs through the replica wordline, not through the data wordline, so the wordline part ends at ``rwl``. ``rwl`` carries the wire of a full row, COLUMNS + 1 cell pitches, and four replica cells.
- The replica part starts at ``rwl``. ``rbl`` carries one replica cell a row, and k = 4 of them pull it down at every size.
- ``sae`` drives an amplifier and an output latch in every column. Its edge slows with the columns, and the slower edge also delays the amplifiers' resolution, so the output part follows the columns too.
- The timer releases ``done`` once ``rbl`` is back above the trip point, and ``rbl`` carries a replica cell a row, so the restore is assigned the rows. Its time also follows the precharge blocks on ``pre_b``, which follow the columns. Square paths cannot tell the two apart, so the restore of a shape that is not square is an estimate.

The replica trip is taken at the trip inverter's output, not on ``rbl``, because that node starts both the end of the wordline and ``sae``. The path netlists have no wire resistance, as the macro's netlist has none, so the driver output and the far cell of a wordline are one node.

The two square paths fix exactly the two constants of each part. A square path cannot tell a row slope from a column slope, so every figure for a shape that is not square is an estimate, and the bench and the datasheet print it as one.

How the fit is made
-------------------

The ``model`` bench of ``signoff/edeon.toml`` fits the equations at one corner:

1. ``model/model_paths.py`` types out the critical read path of a 4x4, an 8x8 and a 16x16 array from the leaf blocks of ``cells/``, and the decoder deck at 16, 32 and 64 rows, and writes each deck into the run folder.
2. ngspice reads the last word of each path, which holds ones, so every ``dout`` rises from its reset 0.
3. ``model/model_fit.py`` measures each part of the 4x4 and 8x8 paths and fits each equation. Two sizes give the two constants of a part exactly. The 16x16 path does not enter the fit.
4. The SystemVerilog model runs in Icarus with the fitted parameters at 16x16 (``model/edeon_model_access_tb.sv`` through ``edeon_sram16x16`` and the register RTL). It writes ones to the last word and zeros to word 0 and reads both, so each read changes every output. The bench takes the later of the two reads, from the clock edge to the last change of ``dout`` and to the release of ``done``, and checks that the model's access equals its equations within 5 ps.
5. The bench compares the model's access with the 16x16 path at every corner (``path_error_pct``).
6. At ``tt_1v80_27c`` only, ngspice also reads word 15 (0xFFFF) of the whole ``edeon_sram16x16`` with the drawn unit extracted, and the bench compares the model's access with it (``access_error_pct``).

Each path holds the following, with the same subcircuits as the macro. A path has 2^n rows by 2^m columns, each from 4 to 64, and reads its last word, whose address bits are all 1:

.. list-table:: Contents of a path of R rows by C columns
   :header-rows: 1

   * - Part
     - Contents
   * - Registers
     - ``edeon_front``; the clock through a ``sky130_fd_sc_hd__clkbuf_4``, the other inputs through ``sky130_fd_sc_hd__buf_2``, with 100 ps edges; at 32 and 64 rows, address bits 4 and 5 in ``sky130_fd_sc_hd__dfrtp_1`` flip-flops on the same clock, reset by ``rst_n``
   * - Decoder
     - the predecoders of the table below; R wordline drivers and the replica wordline driver
   * - Wordline
     - the selected row's C cells, one in each column
   * - Data column
     - bit 0: R cells and ``edeon_precharge``
   * - Other columns
     - the selected row's cell and ``edeon_precharge`` on each bitline pair
   * - Replica column
     - R replica cells, 4 of them on ``rwl``, and ``edeon_precharge``
   * - Periphery
     - ``edeon_timer`` on the amplifier of bit 0, and one ``edeon_io`` for each column with 10 fF on its ``dout``; the output latch takes ``sae`` too, so each column has its whole ``edeon_io``. Columns from 16 up have no ``din`` register, so their ``din`` is tied to ``vss``: on a read the ``din`` registers are not clocked and the write driver is off, so nothing there moves either way.

.. list-table:: Decoder of each row count
   :header-rows: 1

   * - Rows
     - Predecoders
     - Word i selected by
   * - 4
     - ``edeon_predecoder`` on bits 0 and 1; the drivers' second select tied to ``vdd``
     - ``pa(i)``
   * - 8
     - ``edeon_predecoder`` on bits 0 and 1; ``edeon_predecoder`` on bit 2 with its second input held low
     - ``pa(i mod 4)``, ``pb(i div 4)``
   * - 16
     - ``edeon_predecoder`` on bits 0 and 1, and on bits 2 and 3
     - ``pa(i mod 4)``, ``pb(i div 4)``
   * - 32
     - ``edeon_predecoder`` on bits 0 and 1; ``edeon_predecoder3`` on bits 2 to 4
     - ``pa(i mod 4)``, ``pb(i div 4)``
   * - 64
     - ``edeon_predecoder3`` on bits 0 to 2, and on bits 3 to 5 (8 gates a line)
     - ``pa(i mod 8)``, ``pb(i div 8)``

The wordline driver is ``edeon_wordline_driver`` at every size, and the timer and every driver keep their 16x16 sizes, so a larger path shows what the same circuits do with more load. ``edeon_predecoder3`` is a 3-to-8 NAND3 predecoder with input inverters and an output inverter sized for its load at 64 rows: eight NAND3 inputs of 2.2 fF and 18.6 fF of wire.

Beyond the decoder, only the number of rows and columns and the wire loads change with the size. The wire loads follow the rows and the columns apart. They come from the drawn cell of ``layout/edeon_unit.py`` (5.53 um wide, 1.55 um high) and from the capacitance per length that ``cells/edeon_column.spice``, ``cells/edeon_decoder.spice`` and ``cells/edeon_core.spice`` use. Each load is multiplied by ``wire_scale``, which is 1 unless the corner sets it.

.. list-table:: Estimated wire loads (fF)
   :header-rows: 1

   * - Net
     - Rule
     - 4x4
     - 8x8
     - 16x16 (the macro's estimate)
   * - Bitlines, ``rbl``, ``rblb``
     - 4.3 fF over 16 drawn rows, per um of height
     - 1.08
     - 2.15
     - 4.30 (4.3)
   * - Wordlines, ``rwl``
     - columns + 1 cells of 5.53 um at 0.1 fF/um
     - 2.77
     - 4.98
     - 9.40 (9.4)
   * - Predecoded lines
     - rows of 2.9 um at 0.1 fF/um
     - 1.16
     - 2.32
     - 4.64 (4.6)
   * - ``pre_b``
     - columns + 1 cells of 5.53 um at 0.1 fF/um
     - 2.77
     - 4.98
     - 9.40 (9.4)
   * - ``sae``, ``we_en``
     - columns of 5.53 um at 0.1 fF/um
     - 2.21
     - 4.42
     - 8.85 (8.8)
   * - ``wl_en``
     - rows of 2.9 um at 0.1 fF/um
     - 1.16
     - 2.32
     - 4.64 (5)
   * - ``done``
     - to the access register
     - 3
     - 3
     - 3 (3)

Typing out a deck
-----------------

``model/model_paths.py`` writes each deck that the model runs. Give it the kit header and the cells as signoff gives them to a command bench:

.. code-block:: sh

   python3 model/model_paths.py --rows 64 --columns 16 --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --output path.sp
   python3 model/model_paths.py --decoder 32 --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --output decoder.sp
   python3 model/model_paths.py --macro --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --output macro.sp

``--size N`` is short for ``--rows N --columns N``. A size that is not a power of two from 4 to 64 is refused. From Python, ``path_deck(rows, columns, header, netlist)``, ``decoder_deck(rows, header, netlist)`` and ``macro_deck(header, netlist)`` return the deck's lines, and ``path_probes(rows, columns)`` and ``decoder_probes(rows)`` name the vectors that the deck writes to its table:

.. list-table:: Vectors of a path deck (``path.txt``)
   :header-rows: 1

   * - Name
     - Node
   * - ``clk``, ``wl_en``, ``rwl``, ``rbl``, ``sae``, ``done``, ``pre_b``, ``acc_q``
     - the net of that name
   * - ``select_b``
     - the selected driver's NAND3 output
   * - ``replica_select_b``
     - the replica driver's NAND3 output
   * - ``wordline``
     - the selected wordline
   * - ``trip``
     - ``xtimer.trip``, the trip inverter's output
   * - ``predecoded_low``, ``predecoded_high``
     - the two predecoded lines into the selected driver; at 4 rows the high select is ``vdd`` and is not written
   * - ``dout0`` to ``dout{C-1}``
     - every output, so a measurement can take the last one

The decoder deck holds the address path alone at R rows: every address bit in a ``sky130_fd_sc_hd__dfrtp_1`` on the ``clkbuf_4`` clock, the predecoders of that row count, R wordline drivers with the wire loads of their wordlines (a square array's row, without its cells) and of the predecoded lines, and ``wl_en`` held high from the start through a ``sky130_fd_sc_hd__buf_2``. The replica driver takes no address and is left out. After the reset, word 0 is open; the read of the last word closes it and opens the last one, so the selected ``select_b`` falls as soon as its predecoded lines arrive. Its table, ``decoder.txt``, holds ``clk``, ``select_b``, ``predecoded_low`` and ``predecoded_high``. It gives the address path's arrival at the selected NAND3 output, which neither fitted path can give at 32 and 64 rows, since both have 2-to-4 predecoders only.

Running the bench
-----------------

Run the bench at one corner:

.. code-block:: sh

   signoff sim signoff/edeon.toml model --corner tt_1v80_27c -j 2 --out build/signoff_model

The bench runs two ngspice processes at a time, one thread each. In the clean-clone runs of ``.ci/run`` on commits ``8b889a7`` and ``c17db47``, beside the other benches, it took 173 and 125 s at ``tt_1v80_27c``, where it also reads the macro, and 84 and 106 s at ``ss_1v62_m40c``, 85 and 105 s at ``ff_1v98_125c``, 85 and 104 s at ``sf_1v62_125c``, and 80 and 94 s at ``fs_1v62_125c``. In the run folder, ``build/signoff_model/spec/model/CORNER/``, you find:

.. list-table:: Run folder
   :header-rows: 1

   * - File
     - Contents
   * - ``path_4x4/``, ``path_8x8/``, ``path_16x16/``
     - each path's deck, its log and its waveforms ``path.txt``
   * - ``decoder_16/``, ``decoder_32/``, ``decoder_64/``
     - the decoder deck at each row count, its log and ``decoder.txt``
   * - ``macro_16x16/``
     - the transistor read of the macro, at ``tt_1v80_27c`` only
   * - ``model_parameters.json``
     - the fitted parameters in ns
   * - ``icarus/``
     - the Icarus command line with the parameters, and the model's printout
   * - ``command.log``
     - the bench's progress and figures

To simulate the model with the parameters of a corner, pass each parameter of ``model_parameters.json`` to Icarus, as ``icarus/compile.cmd`` does. ``ROWS`` and ``COLUMNS`` of ``edeon_model_access_tb`` set the size; at 16x16 it runs through ``edeon_sram16x16``, and at any other size it drives ``edeon_core_model`` through registers that behave as the front's do. ``edeon_core_model`` takes one write enable for each byte of the word (``wmask_q``, bit 0 for columns 0 to 7), and the bench writes with every byte enabled, through ``wmask`` of ``edeon_sram16x16`` at 16x16. Give ``ADDRESS_NS`` from the decoder deck at your row count.

.. code-block:: sh

   iverilog -g2012 -s edeon_model_access_tb -Pedeon_model_access_tb.DECODE_NS=0.5103 ... \
       model/edeon_model_access_tb.sv model/edeon_sram16x16.sv model/edeon_core_model.sv logic/edeon_front.sv

The bench prints these figures:

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``access_ns``
     - clock edge to the last ``dout`` change of the model at 16x16, in Icarus
   * - ``cycle_ns``
     - clock edge to the later of the release of ``done`` and the last ``dout`` change, in the model at 16x16
   * - ``sense_delay_ns``
     - the model's sense part at 16x16, from the replica trip to ``sae``
   * - ``path_16x16_access_ns``, ``path_16x16_cycle_ns``
     - the same figures of the 16x16 transistor path
   * - ``path_error_pct``
     - abs(model - path) / path x 100 at 16x16
   * - ``transistor_access_ns``
     - at ``tt_1v80_27c``: clock edge at 50% to the last output that changes reaching 10% of vdd from its final level, in the macro read, as ``pattern`` takes it
   * - ``access_error_pct``
     - at ``tt_1v80_27c``: abs(model - transistor) / transistor x 100
   * - ``address_R_rows_ns``
     - the decoder deck's address arrival at the selected NAND3 output at R rows
   * - ``address_margin_ns``
     - the decode through ``wl_en`` less the address arrival, at 16 rows; it must stay positive
   * - ``access_32x32_ns``, ``access_64x64_ns``, ``cycle_32x32_ns``, ``cycle_64x64_ns``
     - the equations at the larger square sizes; ``make model-large`` holds them against paths of those sizes
   * - ``estimate_64x16_access_ns``, ``estimate_16x64_access_ns`` and their cycles
     - estimates for shapes that are not square
   * - ``path_NxN_PART_ns``, ``model_16x16_PART_ns``
     - each part of each path, and each part of the model at 16x16
   * - ``fit_PARAMETER``
     - the fitted parameters
   * - ``NAME_cpu_s``, ``NAME_timesteps``, ``NAME_analysis_s``
     - CPU time, time points and analysis time of each ngspice run

The bench exits non-zero when a simulation or a measurement fails.

Rows
----

.. list-table:: Rows on the model bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - ``model_agreement`` (locked)
     - ``model.access_error_pct``
     - at most 10%
     - ``tt_1v80_27c``
   * - ``model_path_agreement``
     - ``model.path_error_pct``
     - at most 10%
     - every corner
   * - ``model_access``
     - ``model.access_ns``
     - at most 5 ns
     - every corner
   * - ``sense_delay``
     - ``model.sense_delay_ns``
     - at most 0.4 ns, the plan's trip-to-``sae`` budget
     - ``tt_1v80_27c``

The planted fault ``tests/faults/timer_sense_driver_long.patch`` draws the ``sae`` driver of ``edeon_timer`` 1.5 um long instead of 0.15 um, and ``sense_delay`` catches it.

Results
-------

The figures below come from ``signoff sim signoff/edeon.toml model --corner CORNER -j 2``, one corner at a time, on commit ``0985d5e``, whose model, fit and path writer are those of later commits but for one progress line of the bench. The macro read runs at ``tt_1v80_27c`` only. At the corners other than typical each of those runs ended with exit status 1, because ``--corner`` puts the typical-only row ``model_agreement`` there, where the bench prints no macro figure; the bench itself ended with exit status 0 at every corner.

.. list-table:: Fitted parameters (ns)
   :header-rows: 1

   * - Figure
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_125c``
     - ``sf_1v62_125c``
     - ``fs_1v62_125c``
   * - ``DECODE_NS``
     - 0.5103
     - 0.7927
     - 0.4002
     - 0.6046
     - 0.6936
   * - ``DECODE_NS_PER_GATE``
     - 0.01321
     - 0.02150
     - 0.01042
     - 0.01578
     - 0.01517
   * - ``WORDLINE_NS``
     - 0.0341
     - 0.0660
     - 0.0167
     - 0.0406
     - 0.0254
   * - ``WORDLINE_NS_PER_PITCH``
     - 0.00141
     - 0.00222
     - 0.00085
     - 0.00168
     - 0.00165
   * - ``REPLICA_NS``
     - 0.0774
     - 0.1123
     - 0.0630
     - 0.0893
     - 0.0986
   * - ``REPLICA_NS_PER_CELL``
     - 0.00154
     - 0.00265
     - 0.00103
     - 0.00158
     - 0.00241
   * - ``SENSE_NS``
     - 0.0822
     - 0.1200
     - 0.0647
     - 0.1002
     - 0.1111
   * - ``SENSE_NS_PER_COLUMN``
     - 0.00633
     - 0.00885
     - 0.00578
     - 0.00793
     - 0.00660
   * - ``OUTPUT_NS``
     - 0.6593
     - 0.9727
     - 0.5474
     - 0.8498
     - 0.8754
   * - ``OUTPUT_NS_PER_COLUMN``
     - 0.00823
     - 0.01188
     - 0.00530
     - 0.00984
     - 0.01045
   * - ``RESTORE_NS``
     - 1.1505
     - 1.7813
     - 0.8914
     - 1.4208
     - 1.4812
   * - ``RESTORE_NS_PER_ROW``
     - 0.02580
     - 0.03766
     - 0.01948
     - 0.03116
     - 0.03099
   * - ``ADDRESS_NS`` at 16 rows
     - 0.4758
     - 0.7436
     - 0.3740
     - 0.5664
     - 0.6267
   * - ``ADDRESS_NS`` at 32 rows
     - 0.5692
     - 0.9071
     - 0.4533
     - 0.6810
     - 0.7289
   * - ``ADDRESS_NS`` at 64 rows
     - 0.5984
     - 0.9253
     - 0.4933
     - 0.7302
     - 0.7752

.. list-table:: Figures (ns, and %)
   :header-rows: 1

   * - Figure
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_125c``
     - ``sf_1v62_125c``
     - ``fs_1v62_125c``
   * - 4x4 path, access
     - 1.501
     - 2.276
     - 1.197
     - 1.849
     - 1.966
   * - 8x8 path, access
     - 1.624
     - 2.464
     - 1.290
     - 1.997
     - 2.111
   * - 16x16 path, access
     - 1.842
     - 2.810
     - 1.459
     - 2.257
     - 2.373
   * - ``access_ns``, model at 16x16
     - 1.869
     - 2.841
     - 1.478
     - 2.291
     - 2.401
   * - ``path_error_pct``
     - 1.48
     - 1.11
     - 1.31
     - 1.50
     - 1.19
   * - 16x16 path, cycle
     - 2.423
     - 3.758
     - 1.869
     - 2.932
     - 3.083
   * - ``cycle_ns``, model at 16x16
     - 2.458
     - 3.801
     - 1.892
     - 2.976
     - 3.119
   * - ``sense_delay_ns``
     - 0.183
     - 0.262
     - 0.157
     - 0.227
     - 0.217
   * - ``address_margin_ns``, 16 rows
     - +0.259
     - +0.415
     - +0.203
     - +0.306
     - +0.325
   * - ``transistor_access_ns``, macro
     - 1.856
     - not run
     - not run
     - not run
     - not run
   * - ``access_error_pct``
     - 0.71
     - not run
     - not run
     - not run
     - not run
   * - ``access_32x32_ns``
     - 2.361
     - 3.595
     - 1.852
     - 2.880
     - 2.982
   * - ``access_64x64_ns``
     - 3.343
     - 5.102
     - 2.600
     - 4.058
     - 4.143
   * - ``cycle_32x32_ns``
     - 3.129
     - 4.825
     - 2.400
     - 3.779
     - 3.923
   * - ``cycle_64x64_ns``
     - 4.472
     - 6.874
     - 3.417
     - 5.385
     - 5.530
   * - address margin at 32 and 64 rows
     - +0.377 / +0.770
     - +0.595 / +1.265
     - +0.291 / +0.584
     - +0.444 / +0.900
     - +0.465 / +0.905
   * - 64x16, access (estimate)
     - 2.577
     - 4.000
     - 2.027
     - 3.124
     - 3.245
   * - 64x16, cycle (estimate)
     - 4.404
     - 6.768
     - 3.376
     - 5.305
     - 5.450
   * - 16x64, access (estimate)
     - 2.636
     - 3.943
     - 2.051
     - 3.225
     - 3.299
   * - 16x64, cycle (estimate)
     - 2.636
     - 3.943
     - 2.051
     - 3.225
     - 3.299


Against the 16x16 path the model reads 1.1 to 1.5% late at every corner, and against the macro at ``tt_1v80_27c`` 0.71% late (1.869 against 1.856 ns), where the first equations read 9.95% early. Every replica slope is now positive. The decode through ``wl_en`` comes after the address by at least 0.20 ns at 16 rows, and by more at 32 and 64 rows, since ``wl_en`` carries four times the gates there while each predecoded line carries at most eight, so ``ADDRESS_NS`` sets no figure of the square sizes.

Part by part at ``tt_1v80_27c`` (ns), the model is late in the output part above all:

.. list-table:: Parts at ``tt_1v80_27c`` (ns)
   :header-rows: 1

   * - Part
     - 4x4 path
     - 8x8 path
     - 16x16 path
     - model at 16x16
     - model - path
   * - decode
     - 0.576
     - 0.629
     - 0.730
     - 0.735
     - +0.005
   * - wordline
     - 0.041
     - 0.047
     - 0.058
     - 0.058
     - +0.001
   * - replica
     - 0.084
     - 0.090
     - 0.103
     - 0.102
     - -0.001
   * - sense
     - 0.108
     - 0.133
     - 0.183
     - 0.183
     - 0.000
   * - output
     - 0.692
     - 0.725
     - 0.769
     - 0.791
     - +0.022
   * - restore
     - 1.254
     - 1.357
     - 1.533
     - 1.563
     - +0.030
   * - access
     - 1.501
     - 1.624
     - 1.842
     - 1.869
     - +0.027

The output part grows less than linearly with the columns: 33 ps from 4 to 8 columns and 44 ps from 8 to 16, where the slope gives 66 ps. The model is therefore 15 to 27 ps late at 16x16 at every corner.

Larger arrays
-------------

``make model-large`` holds the model against paths of 32x32 and 64x64 at ``tt_1v80_27c`` and ``ss_1v62_m40c``, outside CI. It runs ``model/model_large.py`` through ``model/model_large.toml``, a configuration outside ``signoff/`` that includes ``signoff/edeon.toml``, with the two corners side by side and one ngspice thread a run, as signoff's start-up file sets it. At each corner it fits the model on the 4x4 and 8x8 paths, runs the decoder deck at 32 and 64 rows for ``ADDRESS_NS``, runs the SystemVerilog model in Icarus at each size, and runs each path. It prints a table a corner and writes it to ``build/model_large/spec/model_large/CORNER/model_large.txt`` and ``model_large.json``.

.. code-block:: sh

   make model-large

The first run is below, as it came, from ``make model-large`` on commit ``0e4d8d2``, whose model, fit and path writer are those of later commits. It took 8 minutes 49 seconds. The equations were fixed on the 4x4, 8x8 and 16x16 paths before it, and none has been changed since, so the two larger sizes are a held-out check. While the path writer was built, the 32x32 and 64x64 decks were run once at ``tt_1v80_27c`` only to check that they read the right word, and their times were not taken.

.. list-table:: Model against the larger paths (``make model-large`` on commit ``0e4d8d2``)
   :header-rows: 1

   * - Corner
     - Size
     - Model access (ns)
     - Path access (ns)
     - Error
     - Model cycle (ns)
     - Path cycle (ns)
     - Address margin (ns)
     - Path CPU time (s)
     - Right word
   * - ``tt_1v80_27c``
     - 32x32
     - 2.361
     - 2.233
     - +5.7%
     - 3.130
     - 2.966
     - +0.377
     - 126
     - yes
   * - ``tt_1v80_27c``
     - 64x64
     - 3.343
     - 2.928
     - +14.2%
     - 4.471
     - 3.951
     - +0.770
     - 324
     - yes
   * - ``ss_1v62_m40c``
     - 32x32
     - 3.595
     - 3.446
     - +4.3%
     - 4.825
     - 4.625
     - +0.595
     - 117
     - yes
   * - ``ss_1v62_m40c``
     - 64x64
     - 5.102
     - 4.622
     - +10.4%
     - 6.875
     - 6.239
     - +1.265
     - 326
     - yes

The other runs took 28 s (4x4 path), 40 to 41 s (8x8 path), 3 s (decoder deck at 32 rows) and 7 s (decoder deck at 64 rows) of processor time at each corner. Every column of both paths read the right word at both corners. In the earlier check of the same decks at ``tt_1v80_27c`` the unselected wordlines stayed below 0.4 mV, and ``trip``, ``sae`` and ``done`` all came. The present timer, with its 16x16 sizes, serves a 64x64 array at these two corners. The other three corners were not run at 32x32 and 64x64.

``make model-large`` was run again on commit ``9d00960``, the last change to the model's code, and gave the same figures, words and margins at both corners to the last digit of the table above. It took 8 minutes 33 seconds, and its runs took 25 to 31 s (4x4 path), 39 s (8x8 path), 3 to 4 s and 5 to 11 s (decoder decks at 32 and 64 rows), 108 to 120 s (32x32 path) and 305 to 329 s (64x64 path) of processor time. A run between the two, on commit ``7f67ce9``, is void: the bench wrote a start-up file of its own into each run folder, which took the place of signoff's and dropped the kit's settings, so its paths read their netlists many times more slowly and moved by about 5 ps at ``ss_1v62_m40c`` (design notes, "Start-up file of the model bench replaced").

The model reads both larger sizes late, and 64x64 beyond 10%. Measured part by part against the paths (``model_fit.read_path`` on the same waveforms, in ns), the output part carries most of the error, and the decode and the restore the rest:

.. list-table:: Parts of the larger paths against the equations (ns, path / model)
   :header-rows: 1

   * - Corner and size
     - Decode
     - Wordline
     - Replica
     - Sense
     - Output
     - Restore
     - Access
   * - ``tt_1v80_27c``, 32x32
     - 0.919 / 0.946
     - 0.078 / 0.081
     - 0.128 / 0.127
     - 0.289 / 0.285
     - 0.818 / 0.923
     - 1.841 / 1.976
     - 2.233 / 2.361
   * - ``tt_1v80_27c``, 64x64
     - 1.270 / 1.369
     - 0.118 / 0.126
     - 0.177 / 0.176
     - 0.515 / 0.487
     - 0.849 / 1.186
     - 2.386 / 2.801
     - 2.928 / 3.343
   * - ``ss_1v62_m40c``, 32x32
     - 1.472 / 1.502
     - 0.135 / 0.139
     - 0.198 / 0.197
     - 0.406 / 0.403
     - 1.235 / 1.353
     - 2.820 / 2.986
     - 3.446 / 3.595
   * - ``ss_1v62_m40c``, 64x64
     - 2.074 / 2.190
     - 0.198 / 0.211
     - 0.281 / 0.282
     - 0.701 / 0.686
     - 1.368 / 1.733
     - 3.687 / 4.192
     - 4.622 / 5.102

The wordline, replica and sense parts follow their loads within 30 ps at 64x64. The output part does not. From ``sae`` at 50% to the last ``dout`` it took 0.692, 0.725, 0.769, 0.818 and 0.849 ns at 4, 8, 16, 32 and 64 columns at ``tt_1v80_27c``, about the same step at each doubling rather than at each added column. The amplifiers decide earlier in the ``sae`` edge as the edge slows, so a slower edge moves the decision less than it moves the 50% point (see the copies of the paths with the amplifier outputs saved, under "Limits of the fit"). The decode and the restore bend the same way, and may have the same cause on ``wl_en`` and ``rbl``, which was not measured.

Limits of the fit
-----------------

- The model is within 1.5% of the 16x16 path at every corner and 0.71% of the macro at ``tt_1v80_27c``. It reads 32x32 4 to 6% late and 64x64 10 to 14% late at the two corners run, so for arrays larger than 16x16 treat it as a pessimistic estimate.
- A linear equation in one load cannot follow the output part's slow growth with the columns. Ending the sense part where the amplifier output crosses vdd/2 would not straighten it. Copies of the paths at ``tt_1v80_27c`` with the outputs of amplifier 0 saved, run by hand in plain ngspice after the results above (without the kit settings of signoff's start-up file, and with the same part times as the bench's paths at every size), took 0.329, 0.380, 0.464, 0.608 and 0.852 ns from ``trip`` to the amplifier's decision at 4, 8, 16, 32 and 64 columns, 12.8, 10.5, 9.0 and 7.6 ps a column, while ``sae`` at 50% grew by 6.3 to 6.6 ps a column throughout and the decision to the last ``dout`` by 2 ps a column or less. The amplifier decides earlier in the ``sae`` edge as the edge slows, so the bend lies in the decision itself. Sense and output both follow the columns, so moving the boundary between them leaves their sum, and the model, unchanged. No equation was changed.
- Square paths fix only one slope a part, so the figures of shapes that are not square are estimates. A dry run of ``model/model_large.py`` on an 8x16 path at ``tt_1v80_27c``, made while it was written, read its access 1.1% off and its cycle 6.5% early (2.134 against 2.282 ns), since the restore follows the columns through ``pre_b`` as well as the rows.
- The decoder deck registers every address bit in kit flip-flops, while the paths register the low four in ``edeon_front``. The address margin is at least 0.20 ns at every corner and size, so the address path sets no figure.
- The paths have no wire resistance, so a wordline of 64 columns (about 354 um) arrives as one node.

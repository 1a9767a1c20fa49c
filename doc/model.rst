Timing model
============

The macro has a real-number SystemVerilog model for logic simulation. ``model/edeon_sram16x16.sv`` has the macro's ports and holds the register RTL of ``logic/edeon_front.sv`` and ``edeon_core_model``. ``model/edeon_core_model.sv`` keeps the array as data and delays ``dout`` and ``done`` by times that follow one equation for each part of the read path. This page tells you how the equations are fitted to transistor simulations, how to run the fit, and what it gave.

Equations
---------

Each part of the read path has one equation in the array's address bits, columns or rows. The model takes its parameters by these names.

.. list-table:: Parts of the read path
   :header-rows: 1

   * - Part
     - Equation (ns)
     - From
     - To
   * - Register and decoder
     - ``DECODE_NS + DECODE_NS_PER_BIT`` x address bits
     - clock edge at 50%
     - input of the selected wordline driver (its NAND3 output) at 50%
   * - Wordline rise
     - ``WORDLINE_NS + WORDLINE_NS_PER_COLUMN`` x columns
     - driver input
     - wordline at 50%
   * - Replica trip
     - ``REPLICA_NS + REPLICA_NS_PER_ROW`` x rows
     - wordline
     - the trip inverter output ``trip`` of ``edeon_timer`` at 50%
   * - Sense
     - ``SENSE_NS``
     - replica trip
     - ``sae`` at 50%
   * - Output
     - ``OUTPUT_NS``
     - ``sae``
     - last ``dout`` within 10% of vdd of its final level
   * - Restore (cycle)
     - ``RESTORE_NS + RESTORE_NS_PER_ROW`` x rows
     - replica trip
     - ``done`` released (falling through 50%)

The replica trip is taken at the trip inverter's output, not on ``rbl``, because that node starts both the end of the wordline and ``sae``. The model's access is the sum of the first five parts. Its cycle is the trip plus the restore, or the access where that is longer.

The path netlists have no wire resistance, as the macro's netlist has none. The driver output and the far cell of a wordline are therefore one node, so the wordline part is taken from the driver's input: it is the driver's delay into the cells and wire of the row, which grow with the columns.

How the fit is made
-------------------

The ``model`` bench of ``signoff/edeon.toml`` fits the equations at one corner:

1. ``model/model_paths.py`` types out the critical read path of a 4x4 and an 8x8 array from the leaf blocks of ``cells/``, and writes each deck into the run folder.
2. ngspice reads the last word of each path, which holds ones, so ``dout`` rises from its reset 0.
3. ``model/model_fit.py`` measures each part and fits each equation. Two sizes give the two constants of a linear part exactly. A constant part is the mean of the two sizes, and its spread is printed.
4. The SystemVerilog model runs in Icarus with the fitted parameters at 16x16 (``model/edeon_model_access_tb.sv``). It writes ones to word 15 and zeros to word 0 and reads both, so each read changes all 16 outputs. The bench takes the later of the two reads, from the clock edge to the last change of ``dout`` and to the release of ``done``.
5. At ``tt_1v80_27c`` only, ngspice also reads word 15 (0xFFFF) of the whole ``edeon_sram16x16`` with the drawn unit extracted, and the bench compares the model's access with it.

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

The bench runs two ngspice processes at a time, one thread each. On commit ``4a4637b`` it took 68 s at ``tt_1v80_27c`` and 31 to 40 s at the other corners. In the run folder, ``build/signoff_model/spec/model/CORNER/``, you find:

.. list-table:: Run folder
   :header-rows: 1

   * - File
     - Contents
   * - ``path_4x4/``, ``path_8x8/``
     - each path's deck, its log and its waveforms ``path.txt``
   * - ``macro_16x16/``
     - the transistor read of the macro, at ``tt_1v80_27c`` only
   * - ``model_parameters.json``
     - the fitted parameters in ns, and the spread of the constant parts
   * - ``icarus/``
     - the Icarus command line with the parameters, and the model's printout
   * - ``command.log``
     - the bench's progress and figures

To simulate the model with the parameters of a corner, pass each parameter of ``model_parameters.json`` to Icarus, as ``icarus/compile.cmd`` does:

.. code-block:: sh

   iverilog -g2012 -s edeon_model_access_tb -Pedeon_model_access_tb.DECODE_NS=0.468193 ... \
       model/edeon_model_access_tb.sv model/edeon_sram16x16.sv model/edeon_core_model.sv logic/edeon_front.sv

The bench prints these figures:

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``access_ns``
     - clock edge to the last ``dout`` change of the model at 16x16, in Icarus
   * - ``cycle_ns``
     - clock edge to the release of ``done`` in the model at 16x16
   * - ``sense_delay_ns``
     - the fitted ``SENSE_NS``
   * - ``transistor_access_ns``
     - at ``tt_1v80_27c``: clock edge at 50% to the last output that changes reaching 10% of vdd from its final level, in the macro read, as ``pattern`` takes it
   * - ``access_error_pct``
     - at ``tt_1v80_27c``: abs(model - transistor) / transistor x 100
   * - ``access_32x32_ns``, ``access_64x64_ns``, ``cycle_32x32_ns``, ``cycle_64x64_ns``
     - extrapolations of the equations to larger arrays; nothing was simulated at these sizes
   * - ``path_NxN_PART_ns``
     - each part of each path, and its ``access``
   * - ``fit_PARAMETER``, ``sense_spread_ns``, ``output_spread_ns``
     - the fitted parameters, and the difference between the two sizes of each constant part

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
   * - ``model_access``
     - ``model.access_ns``
     - at most 5 ns
     - every corner; away from typical the figure rests on the 4x4 and 8x8 paths alone
   * - ``sense_delay``
     - ``model.sense_delay_ns``
     - at most 0.4 ns, the plan's trip-to-``sae`` budget
     - ``tt_1v80_27c``

The planted fault ``tests/faults/timer_sense_driver_long.patch`` draws the ``sae`` driver of ``edeon_timer`` 1.5 um long instead of 0.15 um, and ``sense_delay`` catches it.

Results
-------

The figures below come from ``signoff sim signoff/edeon.toml model --corner tt_1v80_27c,ss_1v62_m40c,ff_1v98_125c,sf_1v62_125c,fs_1v62_125c -j 1 --out build/runs/model`` on commit ``f9a319e``, the second design of the read path. The transistor read runs at ``tt_1v80_27c`` only.

.. list-table:: Fitted parameters (ns)
   :header-rows: 1

   * - Parameter
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_125c``
     - ``sf_1v62_125c``
     - ``fs_1v62_125c``
   * - ``DECODE_NS``
     - 0.4707
     - 0.7282
     - 0.3690
     - 0.5573
     - 0.6481
   * - ``DECODE_NS_PER_BIT``
     - 0.0528
     - 0.0860
     - 0.0417
     - 0.0631
     - 0.0607
   * - ``WORDLINE_NS``
     - 0.0286
     - 0.0600
     - 0.0112
     - 0.0330
     - 0.0185
   * - ``WORDLINE_NS_PER_COLUMN``
     - 0.00278
     - 0.00388
     - 0.00208
     - 0.00350
     - 0.00335
   * - ``REPLICA_NS``
     - 0.0843
     - 0.1206
     - 0.0693
     - 0.0986
     - 0.1072
   * - ``REPLICA_NS_PER_ROW``
     - 0.00016
     - 0.00099
     - -0.00019
     - -0.00024
     - 0.00072
   * - ``SENSE_NS`` (spread)
     - 0.1201 (0.0253)
     - 0.1731 (0.0354)
     - 0.0994 (0.0231)
     - 0.1478 (0.0317)
     - 0.1507 (0.0264)
   * - ``OUTPUT_NS`` (spread)
     - 0.7087 (0.0329)
     - 1.0440 (0.0475)
     - 0.5792 (0.0212)
     - 0.9088 (0.0394)
     - 0.9381 (0.0418)
   * - ``RESTORE_NS``
     - 1.1505
     - 1.7813
     - 0.8914
     - 1.4208
     - 1.4812
   * - ``RESTORE_NS_PER_ROW``
     - 0.0258
     - 0.0377
     - 0.0195
     - 0.0312
     - 0.0310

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
   * - ``access_ns``, model at 16x16
     - 1.671
     - 2.548
     - 1.325
     - 2.051
     - 2.171
   * - ``cycle_ns``, model at 16x16
     - 2.405
     - 3.715
     - 1.849
     - 2.913
     - 3.059
   * - ``sense_delay_ns``
     - 0.120
     - 0.173
     - 0.099
     - 0.148
     - 0.151
   * - ``transistor_access_ns``
     - 1.856
     - not run
     - not run
     - not run
     - not run
   * - ``access_error_pct``
     - 9.95
     - not run
     - not run
     - not run
     - not run
   * - ``access_32x32_ns``, extrapolated
     - 1.771
     - 2.712
     - 1.397
     - 2.165
     - 2.296
   * - ``access_64x64_ns``, extrapolated
     - 1.918
     - 2.954
     - 1.499
     - 2.333
     - 2.487
   * - ``cycle_32x32_ns``, extrapolated
     - 2.918
     - 4.481
     - 2.233
     - 3.527
     - 3.680
   * - ``cycle_64x64_ns``, extrapolated
     - 3.891
     - 5.929
     - 2.958
     - 4.691
     - 4.862

Limits of the fit
-----------------

The model reads the 16x16 macro 9.95% early at ``tt_1v80_27c``: 1.671 ns against 1.856 ns, just inside the 10% limit. For the first design it read 6.6% early (1.252 ns against 1.341 ns). The 16x16 path was not run again for the second design, so the split of the larger gap between the parts below was not measured; the smaller output driver and the lighter ``sae`` driver both make those parts grow faster with the array than the 4x4 and 8x8 paths show. For the first design, a 16x16 path written by ``model/model_paths.py --size 16`` and run once by hand at ``tt_1v80_27c`` on commit ``4a4637b`` took 1.329 ns, so the path itself stands for the macro within 12 ps. The rest of the difference lies in two equations:

- The decoder part grows with the load of ``wl_en`` and of the predecoded lines, which follow the rows, not the address bits: the equation in address bits adds 45 ps for each doubling at ``tt_1v80_27c``, while the load doubles each time. In the fit of commit ``4a4637b``, whose decoder part ran to the driver's output, that part took 0.576, 0.630 and 0.733 ns at 4x4, 8x8 and 16x16, against 0.684 ns from the equation.
- The sense part grows with the ``sae`` load of the columns, but its equation is a constant, the mean of the two sizes: 0.090 and 0.103 ns at 4x4 and 8x8 (0.128 ns at 16x16 in the path of commit ``4a4637b``), against 0.097 ns.

The replica and output parts at 16x16 were within 5 ps of their equations in that path. For the same reasons, treat the 32x32 and 64x64 figures as low estimates.

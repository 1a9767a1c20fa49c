Misses of earlier runs, since mended
   An earlier ``make crossings`` on commit ``2b63170`` found two misses, and the run on commit ``f469500`` one of them. Both are mended in the circuits of the table above, and each has a note in ``doc/design_notes.rst``.

   * ``pattern_short`` at ``ff_1v98_m40c`` failed with 8 wrong bits, because the timer held itself with the precharge off and ``rbl`` low after the operating point, and reset could not clear it (note "Timer locked at power-up"). The abort latch that reset now sets in ``edeon_timer`` ends the access and restores the precharge.
   * ``write`` at ``ss_1v62_125c`` took 153.5 ps and then 151.7 ps against 150 ps (note "Write driver slow at slow and hot"). The write driver's enable device is now 6 um and the ``we_en`` driver in ``edeon_timer`` 6/15 um.
   * ``io_resolution`` on the first draw of ``edeon_io`` (layout commit a7e30a4) took 1.697 ns at ``ss_1v62_125c``, 1.491 ns at ``sf_1v62_m40c``, 1.328 ns at ``fs_1v62_m40c`` and 1.740 ns at ``ss_1v62_m40c_wire_low`` against 1.3 ns (note "Block row missed on the extracted periphery"). The third draw, with the output latch's stacks and the timer's ``sae`` driver twice as wide, takes at most 1.291 ns (commit 16ab585, table below).

Misses that stand
   These misses are recorded and not mended. Every row of the specification holds at all seven corners, and so does every own row, ``io_resolution`` of the drawn periphery among them.

   * ``sense`` at ``ss_1v62_125c`` resolved 100 mV in 559.2 ps against the 500 ps that the second design budgets at ``ss_1v62_m40c`` (453 ps there at the wire-load crossing, and 454.9 ps at ``ss_1v62_m40c`` itself). It took 511.5 ps on commit 20716b0, and the 0.64 um isolation devices of the energy trims added 48 ps (notes "Amplifier slow at slow and hot" and "Energy trims of the read path"). On the drawn and extracted ``edeon_io`` of commit 6a83c41 it takes 580.2 ps there, 21 ps more, from an offset of the drawn amplifier (note "Amplifier slow at slow and hot, on the drawn periphery"). Meeting 500 ps takes a tail of about 1.8 um, which costs 0.06 to 0.09 pJ a read on ``sae``, so the sizes stay. In the macro at that corner ``pattern_short`` read every word right in 2.92 ns with a split of 681 mV, and ``byte_write`` in 3.03 ns.
   * ``dout`` edges, 10 to 90% into 10 fF, took up to 219 ps against the first design's 150 ps at five of the seven corners, since the second design cut the output driver to 1/0.42 um for the read energy. The output still settles within 0.8 ns of the sense output at every corner (``set_settle_ps`` and ``clear_settle_ps``), which is the second design's budget.
   * The sense offset sigma of the drawn and extracted ``edeon_io`` lies at 12.9 to 15.2 mV over the seven corners, above the 12 mV that the split budgets at all of them, and above the row's 15 mV, which is held at typical, at ``ff_1v98_125c_wire_high`` (15.19 mV). The schematic at the same sizes gives 9.21 mV at ``tt_1v80_27c``, and the cause of the wider spread was not found (note "Offset spread wider on the drawn slice"). The split at the amplifier's inputs in ``pattern`` is at least 277 mV at the five corners of the sign-off.

Wire-load corners
   The corners ``ss_1v62_m40c_wire_low`` and ``ff_1v98_125c_wire_high`` have run with the nominal wire loads, since each deck's own ``wire_scale`` of 1 stands after the corner's value in the run deck (section Wire loads). Their figures are those of their process, supply and temperature alone, and the extracted blocks carry the same capacitance at every corner. Mending this needs a change in the locked sign-off corners or in signoff, so it is recorded here and not worked round.


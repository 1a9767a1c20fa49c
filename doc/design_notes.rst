Design notes
============

Each note records a design failure that was met, its cause and its fix. Figures are from the bench named in the note, on the schematic.

Bitcell and array
-----------------

Replica cell stronger than a data cell
   The replica cell has its ``q`` tied to ``vss``, so the access device alone sets its current, 1.3 to 1.35 times the read current of a data cell (``unit_split``). The split at the trip is therefore smaller than the replica term of the plan, 142 to 177 mV over the corners against 170 to 240 mV. It still clears the 100 mV limit, so the tie is kept.

Column periphery
----------------

Write driver too slow
   The first driver went from ``we_en`` through an inverter and a NOR2 to a 2.5 um pull-down and took 179 ps at ``tt_1v80_27c`` (``write``). ``we_en`` now drives a shared series NMOS directly, one stage from ``we_en`` to the bitline.

Offset search returned 226 mV
   A control vector named ``low`` was shadowed by a net of the same name in each run's plot (``offset``). The search vectors are now named ``search_*``, the decision is kept in a ``set`` variable, and ``destroy all`` follows each run.

Offset of 28 mV with no mismatch
   The sense inputs of ``edeon_dout`` sat at the top of their NAND stacks, so the two amplifier outputs carried about 1 fF of different load depending on the stored bit. The sense inputs now sit at the bottom of both stacks, which gave -0.1 mV.

Offset sigma of 22 mV
   Latch NMOS of 0.84/0.15 have about 24 mV of threshold sigma each, and their offset reaches the input at 0.6 to 0.8. They are now 3/0.3, and the tail was widened to 3 um to win the speed back, which gave 8.5 mV over 50 samples.

Slow output clear after the stack change
   With the sense inputs at the bottom, the inner stack nodes charge too, and the clear delay at ``ss_1v62_m40c`` reached 431 ps (``dout``). Both sense-input PMOS are now 0.84 um, which gave 240 ps. The price is about 3.6 mV of hysteresis, since the latch can flip before the decision is complete when the stored bit differs.

Decoder and input registers
---------------------------

Slow wordline
   The first driver (3.0 um PMOS, 1.5 um NMOS, NAND3 nfets of 1.26 um) rose in 190 ps at ``ss_1v62_m40c`` into about 34 access gates and wire (``decoder``). The driver is now 4.5/2.0 um and the NAND3 nfets 1.68 um, which gave 134 ps.

Kit path not expanded in Yosys
   A ``.ys`` script does not expand ``$PDK_ROOT``, so ``read_liberty`` failed. The synthesis script is Tcl (``yosys -c``) and reads ``$::env(PDK_ROOT)``.

Isolation cell in ordinary logic
   ABC mapped ``rst_n & ~done`` onto ``lpflow_isobufsrc_1``, a cell of the low-power flow. Synthesis now excludes ``*lpflow*``, which gives ``nor2b_1``.

Clock gate delays the data registers
   The ``dlclkp_1`` that drives the 16 ``din`` registers delays their clock by about 0.28 ns at ``tt_1v80_27c`` and 0.48 ns at ``ss_1v62_m40c`` against the other registers (``front``). Before a clock tree is built, the ``din`` hold at the macro pins is therefore longer than the 0.3 ns of the interface. The write path itself has 0.7 ns to spare. This stays open until the routing flow balances the clock.

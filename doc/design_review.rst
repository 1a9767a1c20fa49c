Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added cases 12 and 13. The table gives each failing case, its severity, the fix taken and the test or run that covers it. Rows, figures and benches are those of ``signoff/edeon.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A read at ``tt_1v80_27c`` ended the wordline only after ``done`` had cleared ``acc_q`` and run back through the ``wl_en`` chain, so the low bitline reached ground on every read and the read energy came to 3.3 to 4.9 pJ.
     - high
     - The replica trip drops ``wl_en`` directly (one NOR2 in ``edeon_timer``), and the trip latch holds it low.
     - ``read_energy`` at typical; the figure ``pattern.swing_mv``
   * - 2
     - At the slow corners ``pre_b`` fell with ``done``, before the wordline, so the precharge fought the write driver and the open cells, and a restored ``rbl`` could fire ``done`` and ``sae`` again.
     - high
     - ``we_en`` is ``we_q`` and ``wl_en``. ``pre_b`` falls only after ``acc_q`` has cleared, the far end of ``rwl`` is low and, on a read, an amplifier output has fallen. The trip latch is released only by a restored ``rbl`` after ``acc_q`` has cleared, so ``done`` outlasts the register's reset.
     - own row ``precharge_overlap`` (``pattern.overlap_ps`` at most 0) at every corner; ``pattern_corners``
   * - 3
     - After reset ``dout`` was unknown in the logic bench, and the transistor latch could sit at its midpoint after the operating point.
     - high
     - ``rst_n`` clears the ``edeon_dout`` latch. The cells start from a defined state in every macro bench.
     - ``pattern.errors`` checks ``dout`` = 0 at the end of every write before the first read; ``logic_reset`` when the model is built
   * - 4
     - The kit's ``sf`` section is fast NMOS with slow PMOS and ``fs`` the reverse, so the plan held write and cell current at the easiest corner and read stability at the safest. At 1.6 V the NMOS is slower hot.
     - high
     - Corners ``sf_1v62_125c`` (read stability) and ``fs_1v62_125c`` (write, cell current, trip point) replace them; the cold ``fs``, ``sf`` and hot ``ss`` runs join the crossings.
     - ``read_noise_margin`` and ``pattern_corners`` at every corner; crossing runs outside CI
   * - 5
     - 22 reset registers clocked on every read cost about 1.4 pJ with the clock pins and ``pre_b``.
     - medium
     - The ``din`` registers are clocked through the kit's clock gate, only on writes.
     - ``read_energy``
   * - 6
     - The inverse pass read word 0 first, which repeated the last value read, so no output moved and the access could not be taken.
     - medium
     - Every read of the sequence moves outputs (see case 12), and a read that moves none stops the access measure with an error.
     - ``read_access``; ``tests/test_pattern_figures.py``
   * - 7
     - At ``ss_1v62_m40c`` the register and eight gate stages to the wordline gave 4.3 ns of access.
     - medium
     - ``wl_en`` enters the final NAND3 of each wordline driver, and its chain (two inverters, a NAND2 and a NOR2) runs beside the three-gate predecoder.
     - ``read_access`` at every corner
   * - 8
     - With about 65 uA of cell current the replica trips within 0.1 ns, so the droop after the trip, not the replica term, sets the split.
     - medium
     - The split is budgeted as the replica term plus the droop, with k = 4 replica cells.
     - ``bitline_split`` at every corner
   * - 9
     - Scaled kit leakage gave 7 to 18 uA of standby current at ``ff_1v98_125c`` against 5 uA budgeted.
     - medium
     - The budget is the 10 uA stretch limit, with longer pull-ups in the cell.
     - ``standby_leakage`` (stretch)
   * - 10
     - About 40,000 time steps a corner made ``pattern`` run some 36 minutes a corner.
     - medium
     - The bench caps the step at 0.1 ns, saves only the measured nodes and prints its time points and analysis time.
     - ``pattern.timesteps`` and ``pattern.analysis_s`` in every run
   * - 11
     - The timer fault was aimed at a model row at every corner that the limits do not have.
     - low
     - The project adds its own row ``model_access`` when the model is built.
     - the timer fault, not built yet (``signoff/pending``)
   * - 12
     - With ``addr[3:1]`` stuck low, a checkerboard written in full and then read back returns the right parity from words 0 and 1 for every address, so 14 missing words pass.
     - high
     - The sequence writes the checkerboard, then goes up the addresses reading each word and writing its inverse, then reads the inverse from word 15 down. A word that aliases another of the same parity returns the wrong value.
     - ``pattern_typical`` and ``pattern_corners`` (64 cycles); ``tests/test_pattern_plan.py`` runs the sequence on a word memory with each address bit stuck and with single aliased words, and each gives wrong reads
   * - 13
     - No bench measured how soon the written cell flips within the wordline pulse, so a nominal cell that flips at 95% of the pulse passes while a weaker cell in the array loses the write.
     - medium
     - The ``pattern`` bench prints the flip time of the written column 15 cell as a share of its wordline pulse. It runs on the schematic with estimated wire loads; the run on the extracted column comes with the drawn unit, which is on the pending list as ``edeon_unit_layout``.
     - own row ``write_flip`` (``pattern.flip_ratio`` at most 0.5) at every corner

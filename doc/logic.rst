Logic bench and reset test
==========================

The input registers ``edeon_front`` (``logic/edeon_front.sv``) and the real-number model of the core ``edeon_core_model`` (``model/edeon_core_model.sv``) are checked in Icarus Verilog by two testbenches in ``logic/bench/``. Both instantiate the macro model ``edeon_sram16x16`` (``model/edeon_sram16x16.sv``), which joins the registers to the core model. The ``logic`` bench of ``signoff/edeon.toml`` runs them through ``logic/bench/logic_bench.py`` and prints two figures.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Figure
     - Row
     - Meaning
   * - ``logic.failures``
     - ``logic_bench``, at most 0
     - failed checks of the self-checking bench on the RTL of ``edeon_front``
   * - ``logic.unknown_outputs``
     - ``logic_reset``, at most 0
     - unknown output bits of the reset test, summed over its check points, on the RTL and on the gate-level ``edeon_front``

Core model
----------

The model keeps the 16 words as data and times each access from the rise of ``acc_q`` with the path equations of its parameters. With the RTL registers ``acc_q`` rises at the clock edge, so ``DECODE_NS`` holds the register's clock-to-output delay too. The defaults are the budget of the plan at ``ss_1v62_m40c`` (access 3.5 ns). The benches use these defaults.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Model behaviour
   * - power-up
     - every word, ``dout`` and ``done`` are unknown until the first reset
   * - rise of ``acc_q``
     - samples ``we_q``, ``wmask_q``, ``addr_q`` and ``din_q`` 1 ps later; on a read ``dout`` turns unknown
   * - wordline open (decode and wordline terms)
     - a request with an unknown ``acc_q``, ``we_q`` or ``addr_q`` spoils the word or words it may reach, and ``dout``
   * - replica trip (plus the replica term)
     - a write stores the bytes of ``din_q`` that ``wmask_q`` enables (bit 0 for bits 0 to 7, bit 1 for bits 8 to 15) and keeps the others; ``done`` rises and clears ``acc_q`` in ``edeon_front``
   * - trip plus ``SENSE_NS + OUTPUT_NS``
     - a read drives the word on ``dout``
   * - trip plus the restore term
     - ``done`` falls
   * - ``rst_n`` low
     - ends the access under way, clears ``dout`` and ``done``; a write cut between the wordline and the trip leaves its enabled bytes unknown and its masked bytes intact
   * - ``rst_n`` unknown
     - ends the access under way, and ``dout`` and ``done`` turn unknown
   * - ``acc_q``, ``we_q``, ``wmask_q``, ``addr_q`` or ``din_q`` moves before the trip
     - the access under way is treated as unknown

Logic bench
-----------

``logic/bench/edeon_logic_bench.sv`` runs a 100 MHz clock and drives every input from 1 ns before each rising edge (the setup time) to 0.3 ns after it (the hold time). Between these windows the inputs are unknown, so a register that samples outside its window, or a core that reads an input instead of its register, shows unknown values. The bench keeps a reference memory and the expected state of every register, and counts each comparison as one check.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Sequence
     - What it checks
   * - power-up reset with the clock running
     - ``dout`` and every register output 0 at 0.1 ns after ``rst_n`` falls and just before it rises
   * - writes of every word, then reads of every word
     - each word read equals the reference 5 ns after its edge (the access limit of the specification)
   * - back-to-back reads of ``a`` and then ``~a`` for all 16 addresses
     - every address bit and every data bit flip between the two reads; both words are right
   * - ``ce`` low with ``we`` high at every address, then ``ce`` and ``we`` low
     - no ``done`` pulse, ``we_q`` stays 0, ``din_q`` and ``dout`` do not move, and a read of every word afterwards finds no word changed
   * - a read, then writes (one to the word just read) and idle cycles
     - ``dout`` holds the word read until the next read
   * - reset 0.5, 1.5, 2.2, 3.0, 4.0 and 6.0 ns after the edge of a read
     - ``dout`` is 0 from the reset until the next read, through idle cycles and writes; a read of every word afterwards finds every word intact
   * - reset at the same offsets during a write
     - every other word is intact; the written word holds the old word, the new word or unknown bits
   * - every word written under the masks 00, 01, 10 and 11, each read back at once
     - a masked byte keeps its data and an enabled byte takes ``din``; the read ignores the mask, which the bench drives inverted on it
   * - 13 back-to-back writes through all 12 changes of the mask, to one word and to different words
     - each write takes its own mask, not the one before
   * - reset 2.15 ns after the edge of writes under the masks 00, 01 and 10, inside the wordline pulse
     - the masked bytes of the written word are intact
   * - 2,000 random cycles (seed 1207), random masks, with a reset in about one cycle of 64
     - all of the above, on every cycle
   * - a read of every word at the end
     - the memory matches the reference

These checks run on every cycle:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Contract
   * - ``acc_q``
     - follows ``ce`` at the edge, rises only at an edge, is 0 within 0.1 ns of a rise of ``done``, and is 0 at the end of every cycle
   * - ``we_q``
     - equals ``ce & we`` of the edge, moves only at an edge or on reset
   * - ``addr_q``
     - equals ``addr`` of the edge, moves only at an edge or on reset
   * - ``din_q``
     - takes ``din`` only at the edge of a write (``ce`` and ``we`` high), 0 after reset
   * - ``wmask_q``
     - takes ``wmask`` only at the edge of a write, as ``din_q`` does, 0 after reset
   * - ``done``
     - rises exactly once in a cycle with ``ce`` high and never in one with ``ce`` low (cycles without a reset), and is 0 at the end of every cycle
   * - ``dout``
     - moves only from the edge of a read to 5 ns after it, or on reset; equals the last word read, or 0 after reset, at the end of every cycle

The bench prints each step as it starts, one line for each failed check, a count every 500 random cycles and, at the end, the number of cycles, checks and failed checks. A run that reaches 4,000 cycles stops and prints no summary.

Reset test
----------

``logic/bench/edeon_reset_test.sv`` holds two macro models on the same inputs: one with the clock running and one with the clock stopped low. It starts with every input unknown and takes ``rst_n`` low at 1 ns. At each check point it counts the unknown bits of ``dout``, ``acc_q``, ``we_q``, ``addr_q``, ``wmask_q``, ``din_q`` and ``done`` of both macros, 41 bits each. No read is made.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check point
     - Inputs
   * - in reset, after two edges of the running clock
     - unknown
   * - in reset, after a third edge
     - idle (``ce``, ``we``, ``wmask``, ``addr``, ``din`` at 0) from 1 ns before that edge
   * - 1 ns after ``rst_n`` rises, between edges
     - idle
   * - after each of three idle cycles
     - idle

The script runs the reset test twice. The first run uses the RTL of ``edeon_front``. The second uses the gate-level ``edeon_front`` with the kit's Verilog models of ``sky130_fd_sc_hd`` (``-DFUNCTIONAL``, unit delays of 1 ns). By default the netlist is written by Yosys from ``build/front/edeon_front_routed.json``, the routed netlist of the stock OpenROAD flow that also gives ``cells/edeon_front.spice``, so you must run ``make front`` first. ``unknown_outputs`` is the sum of both runs.

Running it
----------

Run the bench as the sign-off does:

::

   make front
   signoff sim signoff/edeon.toml logic

You can also run the script alone. It writes the compiled images and one log for each compile and simulation into the folder:

::

   python3 logic/bench/logic_bench.py --folder build/logic

To run the reset test on another gate-level netlist of ``edeon_front``, give its Verilog file (the path below is an example):

::

   python3 logic/bench/logic_bench.py --folder build/logic --netlist build/other/edeon_front.v

The netlist must hold a module ``edeon_front`` with the ports of ``logic/edeon_front.sv`` and no supply pins. The script fails, and prints no figure, when a source or netlist is missing, a compile or simulation fails, a log has a line that it does not recognise, the summary is missing or disagrees with the lines above it, or a run reaches its cycle limit. ``tests/test_logic_bench.py`` tests the script with the logs in ``tests/cases/logic_*.log`` and with changed copies of ``edeon_front``.

Results
-------

``python3 logic/bench/logic_bench.py`` with Icarus Verilog 13.0 and the routed netlist of ``make front`` gave the figures below on commit bb076b2, whose registers take the byte mask, and ``signoff sim signoff/edeon.toml logic`` on that commit gave ``failures = 0`` and ``unknown_outputs = 0``. The same counts came from Icarus Verilog 12.0.

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles
     - Checks
     - Result
   * - logic bench, RTL
     - 2,970
     - 53,453
     - 0 failed
   * - reset test, RTL
     - 6
     - 84
     - 0 unknown bits
   * - reset test, gate level
     - 6
     - 84
     - 0 unknown bits

The planted fault ``tests/faults/front_we_without_ce.patch`` registers ``we_q`` from ``we`` alone. Applied to a copy of the tree of commit bb076b2, it gave ``failures = 505`` and ``unknown_outputs = 0``, every failure a ``we_q`` of 1 after a cycle with ``ce`` low and ``we`` high.

``tests/test_logic_bench.py`` also runs the script on copies of the design with the mask misused: crossed in the registers or in the core, ignored by the core, applied to a read, and a reset inside the wordline pulse that loses the masked byte. Each gives failures and no unknown outputs.

The logic bench does not run on the gate-level netlist, and neither bench uses fitted model parameters or any corner.

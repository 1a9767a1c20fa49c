Edeon 16x16 SRAM datasheet
==========================

Edeon is a 16-word by 16-bit single-port 6T SRAM macro for the scratch memory of a SKY130 microcontroller. You give it an address, a write enable and data on a rising clock edge, and it writes the word or reads it onto ``dout`` within 5 ns, at any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C. It is built from the kit's ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` devices and ``sky130_fd_sc_hd`` standard cells.

A replica column times every access. Four replica cells discharge the replica bitline four times faster than a data cell discharges its bitline, and the trip of that line ends the wordline and fires the 16 sense amplifiers. The sense instant therefore follows the real bitlines over process, supply and temperature, with no tuned delay chain.

Every figure on this page names the run that made it, and says whether it comes from the model, the schematic or the extracted column. *Extracted column* means that column 15 and the replica column are the drawn ``edeon_unit``, extracted with its wiring capacitance, inside an otherwise schematic macro with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - clock, up to 100 MHz; the rising edge samples the inputs and starts an access
   * - ``rst_n``
     - input
     - active-low asynchronous reset; clears the input registers and ``dout``, ends an access under way; no access starts while it is low
   * - ``ce``
     - input
     - chip enable, sampled at the rising edge
   * - ``we``
     - input
     - 1 writes, 0 reads; sampled
   * - ``addr[3:0]``
     - input
     - word address; sampled
   * - ``din[15:0]``
     - input
     - write data; sampled on writes only
   * - ``dout[15:0]``
     - output
     - read data, valid at most 5 ns after the edge of a read and held until the next read; 0 after reset; each bit drives 10 fF
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

Operation
---------

On each rising edge of ``clk`` with ``ce`` high, Edeon reads the word at ``addr`` (``we`` low) or writes ``din`` into it (``we`` high). With ``ce`` low nothing happens, whatever ``we`` is, and ``dout`` holds. ``dout`` changes only on a read, and holds the word read until the next read, through writes and idle cycles. The inputs must be stable from 1 ns before the edge (setup) to 0.3 ns after it (hold).

.. code-block:: text

              edge 0                 edge 1                 edge 2
                 |                      |                      |
   clk      _____/~~~~~~~~~~\__________/~~~~~~~~~~\__________/~~~~~
   ce       ===X==== 1 ==========X====== 1 ========X==== 0 =======
   we       ===X==== 0 (read) ===X====== 1 (write) X==============
   addr     ===X==== A ==========X====== B ========X==============
   din      ========================X=== D ========X==============
                 |<-- 1 ns setup, 0.3 ns hold around each edge
   dout     ==== old ====XXXXXX=== M[A] ==================== M[A] ===
                 |<- access ->|
                   at most 5 ns        a write leaves dout alone

Inside the macro, one access runs as follows:

1. The edge loads the address, the write strobe and the access request into ``edeon_front``.
2. The request turns the precharge off and, one gate after the predecoded address has settled, raises the selected wordline and the replica wordline ``rwl``.
3. The selected cells pull one bitline of each pair down, and the four replica cells pull ``rbl`` down four times faster.
4. When ``rbl`` crosses the trip inverter, the timer ends the wordline and, on a read, fires the sense amplifiers. On a write the write drivers act while the wordline is high instead.
5. The amplifiers set the output latches, and ``dout`` changes. The precharge restores the bitlines once the amplifiers have resolved, and the timer is ready for the next edge.

``rst_n`` low ends an access under way, drops the wordline, restores the precharge and clears ``dout``. A read aborted by reset disturbs no word, and ``dout`` stays 0 until the next read.

Results
-------

Sign-off
~~~~~~~~

These figures come from one clean-clone run of ``.ci/run`` on commit 56e715f (``signoff run signoff/edeon.toml`` and ``signoff/edeon_unit.toml``), on the transistors with the extracted column and the routed input registers, except where a row says otherwise.

.. list-table:: Specification rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - From
   * - Checkerboard and inverse, 64 cycles, wrong bits
     - 0
     - 0
     - every corner
     - extracted column
   * - Read access
     - at most 5 ns
     - 2.14 ns
     - ``ss_1v62_m40c``
     - extracted column
   * - Bitline split at ``sae``
     - at least 100 mV
     - 807 mV
     - ``fs_1v62_125c``
     - extracted column
   * - Read energy
     - at most 3 pJ
     - 4.92 pJ, **missed**
     - ``tt_1v80_27c``
     - extracted column
   * - Sense offset sigma, 50 samples
     - at most 15 mV
     - 10.8 mV
     - ``tt_1v80_27c``
     - schematic
   * - Read noise margin, mean - 3 sigma, 30 samples a corner
     - at least 80 mV
     - 194 mV
     - ``sf_1v62_125c``
     - schematic
   * - Standby current (stretch)
     - at most 10 uA
     - 30.1 uA, missed
     - ``ff_1v98_125c``
     - extracted column
   * - Model access against the transistors
     - at most 10%
     - 6.6% (1.253 against 1.341 ns)
     - ``tt_1v80_27c``
     - model and extracted column
   * - Logic bench, failed checks
     - 0
     - 0 of 36,741
     - no corner
     - model and RTL
   * - Reset test, unknown outputs
     - 0
     - 0
     - no corner
     - model, RTL and routed gates
   * - Routing violations of ``edeon_front``
     - 0
     - 0
     - no corner
     - routed layout
   * - Setup and recovery slack of ``edeon_front``, 5% derate
     - at least 0 ns
     - 0.092 ns
     - slow
     - routed layout
   * - Hold and removal slack of ``edeon_front``, 5% derate
     - at least 0 ns
     - 0.060 ns
     - slow
     - routed layout

.. image:: access_corners.png
   :alt: Read access and bitline split at each corner

.. list-table:: The ``pattern`` bench at each corner, extracted column
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Split (mV)
     - Swing (mV)
     - Write flip
     - Energy (pJ)
   * - ``tt_1v80_27c``
     - 1.43
     - 1078
     - 1657
     - 0.34
     - 4.92
   * - ``ss_1v62_m40c``
     - 2.14
     - 1127
     - 1547
     - 0.33
     - 3.89
   * - ``ff_1v98_125c``
     - 1.13
     - 1024
     - 1774
     - 0.37
     - 7.10
   * - ``sf_1v62_125c``
     - 1.75
     - 1005
     - 1522
     - 0.32
     - 4.08
   * - ``fs_1v62_125c``
     - 1.80
     - 807
     - 1214
     - 0.37
     - 4.16

Split is the difference of the column 15 bitlines when ``sae`` crosses vdd/2, swing the largest drop of a column 15 bitline when the wordline falls, and write flip the time for the written column 15 cell to flip as a share of its wordline pulse (own row, at most 0.5). The project's own rows also hold, at every corner: no overlap of the precharge with a wordline or a write (0 ps), no output set after a reset that aborts a read (0 bits), the last of 15 amplifiers resolved before the precharge, with a 3 sigma offset against the smallest split (at least 295 ps, ``ff_1v98_125c``, schematic), and the model's access under 5 ns (1.90 ns at worst, ``ss_1v62_m40c``). The fitted stage from the replica trip to ``sae`` is 0.097 ns at typical against the plan's 0.4 ns (own row ``sense_delay``).

One read
~~~~~~~~

.. image:: read_waveform.png
   :alt: One read at the typical corner

The plot shows read 48 of the ``pattern`` run at ``tt_1v80_27c`` of the same clean-clone run (word 15, 0xAAAA, extracted column). The wordline of word 15 and ``rwl`` rise 0.84 ns after the clock edge, the wordline falls and ``sae`` rises at 1.14 ns, and ``dout15`` settles at 1.43 ns.

Read energy by block
~~~~~~~~~~~~~~~~~~~~

The ``energy`` bench types out the macro with a supply for each block and reads three words whose outputs all change, as the reads of ``pattern`` do. Its figures come from ``signoff sim signoff/edeon.toml energy --corner tt_1v80_27c`` on commit 56e715f, extracted column, with the routed input registers.

.. list-table:: Energy a read at ``tt_1v80_27c``
   :header-rows: 1

   * - Block
     - Energy (pJ)
     - Share
   * - Input registers and clock gate (``edeon_front``)
     - 0.28
     - 6%
   * - Array: 15 columns and the drawn unit, with their precharge
     - 0.82
     - 17%
   * - Decoder and wordlines
     - 0.40
     - 8%
   * - Column periphery: 16 sense amplifiers, output latches and drivers, write drivers
     - 2.00
     - 41%
   * - Timer: trip latch, ``wl_en``, ``sae``, ``we_en``, ``pre_b`` drivers
     - 1.29
     - 27%
   * - Clock driver
     - 0.07
     - 1%
   * - **Total**
     - **4.87**
     - 100%

The total differs a little from the 4.92 pJ of ``pattern`` because the words, the addresses and the cycles read differ. The read energy row is missed, and stays open in ``signoff/pending`` with its best figure: the 16 sense amplifiers and output stages and the timer's drivers take most of it, and the bitlines swing about 1.6 V at typical because the wordline ends several gates after the replica trip.

Mismatch
~~~~~~~~

.. image:: mismatch_histograms.png
   :alt: Offset and read noise margin histograms

The histograms come from ``make mismatch`` on commit 1a2b0f2, which has the circuits of the sign-off run: 300 samples at the corner where each row is worst (seeds 10001 to 10300), on the schematic. The offset sigma there is 11.8 mV (worst sample -31.5 mV) against 15 mV, and the read noise margin's mean - 3 sigma 201.5 mV against 80 mV. ``doc/mismatch.rst`` has the whole record.

Corners outside sign-off
~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was also run at seven crossing corners (``make crossings`` on commit 1a2b0f2): slow and hot, fast at low supply and hot, fast and cold at high supply, both skewed processes cold, and the estimated wire loads at the far ends of their spread. Every figure met its bound; the slowest read there took 2.14 ns (``ss_1v62_m40c`` with light wires) and the smallest split was 809 mV (``ss_1v62_125c``). ``doc/crossings.rst`` has the record.

Drawn unit
~~~~~~~~~~

.. image:: edeon_unit_layout.png
   :alt: The drawn unit

Column 15 and the replica column are drawn by ``layout/edeon_unit.py`` under the kit's ordinary logic rules: 16 data cells beside 16 replica cells in mirrored rows, with their precharge at the top. The unit is 14.06 by 27.30 um, with cells of 5.53 by 1.55 um. In the same clean-clone run, ``signoff/edeon_unit.toml`` found no DRC violation in KLayout or Magic, matched 198 devices and 23 ports in LVS, extracted 91.4 fF of wiring, and gave a bit 15 split of 187 to 235 mV over the five corners when ``rbl`` crosses vdd/2 (at least 100 mV).

Timing model
------------

``model/edeon_sram16x16.sv`` is a real-number SystemVerilog model with the macro's ports, for your logic simulation. It holds the RTL of the input registers and a behavioural array, drives ``dout`` unknown from the start of a read until its access time and the word after it, and follows the cycle rules above: a read or write on each rising edge with ``ce``, nothing with ``ce`` low, and ``rst_n`` clearing ``dout`` and ending an access. Its access time is the sum of one equation a part of the read path, fitted on 4x4 and 8x8 paths simulated from the macro's own blocks at each corner (``doc/model.rst``).

.. list-table:: Model at 16x16, and the same equations extrapolated (``model`` bench, same clean-clone run)
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Cycle (ns)
     - Trip to ``sae`` (ns)
     - 32x32 access, extrapolated (ns)
     - 64x64 access, extrapolated (ns)
   * - ``tt_1v80_27c``
     - 1.253
     - 1.930
     - 0.097
     - 1.343
     - 1.478
   * - ``ss_1v62_m40c``
     - 1.899
     - 2.949
     - 0.139
     - 2.045
     - 2.264
   * - ``ff_1v98_125c``
     - 0.996
     - 1.504
     - 0.079
     - 1.061
     - 1.155
   * - ``sf_1v62_125c``
     - 1.538
     - 2.334
     - 0.119
     - 1.643
     - 1.796
   * - ``fs_1v62_125c``
     - 1.586
     - 2.411
     - 0.122
     - 1.699
     - 1.871

At ``tt_1v80_27c`` the model's 1.253 ns is 6.6% short of the 1.341 ns of the bench's own read of the whole macro with the extracted column (limit 10%). The 32x32 and 64x64 figures were not simulated: they are the fitted equations taken beyond the sizes that were, and read low, since the decoder and the sense stage grow with their load faster than their equations do.

Input registers
---------------

``edeon_front`` is synthesised by Yosys with the kit's clock gate on the ``din`` registers, so they are clocked only on writes, and placed and routed by the kit's stock OpenROAD flow. The routed netlist is the one simulated inside the macro, without its wiring parasitics. The flow times it at the kit's slow (``ss_n40C_1v60``) and fast (``ff_100C_1v95``) Liberty corners with a 5% derate, with the inputs given a setup of 1 ns and a hold of 0.3 ns at the ``clk`` pin (``doc/flow.rst``).

.. list-table:: Routed input registers (``flow`` bench, same clean-clone run)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Routing violations
     - 0
     -
   * - Worst setup and recovery slack (ns)
     - 0.092
     - 0.710
   * - Worst hold and removal slack (ns)
     - 0.060
     - 0.211

The flow starts from the project's gated netlist, so the 16 ``din`` registers are clocked only on writes, and its hold repair pads the ``din`` inputs so that the 0.3 ns hold at the pins holds behind the clock gate.

What applies and what was not run
---------------------------------

- The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure applies. The sense amplifier is a regenerative latch that is reset every cycle.
- No noise figure is given. ngspice has no periodic noise analysis, and its devices are silent in a transient.
- Only the unit of column 15 and the replica column is drawn. The other 15 columns, the decoder, the timer and the column periphery are schematics with estimated wire loads, and the extraction is of capacitance only.
- The ``pattern`` bench runs on nominal devices only, not under mismatch. Mismatch is held by the offset and read noise margin rows.
- The model's transistor comparison runs at ``tt_1v80_27c`` only; at the other corners its access rests on the 4x4 and 8x8 paths.
- The reset-during-read bench and the amplifier race bench were not run at the crossing corners.
- The routed input registers are simulated in the macro without their wiring parasitics, their timing uses the flow's one RC extraction, and their GDS was not checked by DRC or LVS. The 1 ns minimum delay given to ``done`` in their constraints was read from ``pattern_short`` at ``tt_1v80_27c`` and ``ss_1v62_m40c`` only.
- The logic bench and the reset test use the model's default timing (the plan's budget at ``ss_1v62_m40c``), not a fitted corner; the logic bench runs on the RTL of ``edeon_front``, and the reset test on the RTL and the routed gates.
- Standby current misses its stretch limit, and read energy misses its limit (see above).

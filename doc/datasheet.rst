Edeon 16x16 SRAM datasheet
==========================

Edeon is a 16-word by 16-bit single-port 6T SRAM macro for the scratch memory of a SKY130 microcontroller. You give it an address, a write enable and data on a rising clock edge, and it writes the word or reads it onto ``dout`` within 5 ns, at any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C. It is built from the kit's ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` devices and ``sky130_fd_sc_hd`` standard cells.

A replica column times every access. Four replica cells discharge the replica bitline four times faster than a data cell discharges its bitline, and the trip of that line ends the wordline and fires the 16 sense amplifiers. The sense instant therefore follows the real bitlines over process, supply and temperature, with no tuned delay chain.

Every figure on this page names the run that made it, and says whether it comes from the model, the schematic, the extracted column or the extracted slice. *Extracted column* means that column 15 and the replica column are the drawn ``edeon_unit``, extracted with its wiring capacitance, inside an otherwise schematic macro with estimated wire loads; *extracted slice* means that, in addition, all 16 copies of the column periphery are the drawn ``edeon_io``, extracted. Runs since commit 337bee6 are on the extracted slice.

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
   * - ``wmask[1:0]``
     - input
     - byte write mask; sampled on writes only: bit 0 writes ``din[7:0]``, bit 1 writes ``din[15:8]``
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

A write stores only the bytes that ``wmask`` enables: bit 0 enables ``din[7:0]`` and bit 1 enables ``din[15:8]``. With both bits set the whole word is written. A masked byte keeps its data, so you can store a byte in one cycle without reading the word first. A write with both bits clear opens the wordline and changes nothing. A read ignores ``wmask``. It is sampled with ``we`` and has the setup and hold of ``din``.

.. code-block:: text

              edge 0                 edge 1                 edge 2
                 |                      |                      |
   clk      _____/~~~~~~~~~~\__________/~~~~~~~~~~\__________/~~~~~
   ce       ===X==== 1 ==========X====== 1 ========X==== 0 =======
   we       ===X==== 0 (read) ===X====== 1 (write) X==============
   addr     ===X==== A ==========X====== B ========X==============
   din      ========================X=== D ========X==============
   wmask    ========================X=== K ========X==============
                 |<-- 1 ns setup, 0.3 ns hold around each edge
   dout     ==== old ====XXXXXX=== M[A] ==================== M[A] ===
                 |<- access ->|
                   at most 5 ns        a write leaves dout alone

Inside the macro, one access runs as follows:

1. The edge loads the address, the write strobe and the access request into ``edeon_front``, and on a write the data and the mask too.
2. The request turns the precharge off and, one gate after the predecoded address has settled, raises the selected wordline and the replica wordline ``rwl``.
3. The selected cells pull one bitline of each pair down, and the four replica cells pull ``rbl`` down four times faster.
4. When ``rbl`` crosses the trip inverter, the timer cuts the amplifier inputs off the bitlines (``isolate``), ends the wordline and, on a read, fires the sense amplifiers one gate later. The amplifiers then resolve the split held on their inputs, and their kick stays off the bitlines. On a write the write drivers of each enabled byte act while the wordline is high instead (``we_en0`` for bits 0 to 7, ``we_en1`` for bits 8 to 15), and the cells of a masked byte see an ordinary read on precharged bitlines; ``sae`` stays low, so ``dout`` holds.
5. The amplifiers set the output latches, and ``dout`` changes. The precharge restores the bitlines once the amplifiers have resolved, and the timer is ready for the next edge.

``rst_n`` low ends an access under way, drops the wordline, restores the precharge and clears ``dout``. A read aborted by reset disturbs no word, and ``dout`` stays 0 until the next read.

Results
-------

Sign-off
~~~~~~~~

Every figure of this section comes from the clean-clone run of ``.ci/run`` on commit 93778ef (``signoff run`` on ``signoff/edeon.toml``, ``signoff/edeon_unit.toml`` and ``signoff/edeon_io.toml``): the second design of the read path with the byte write mask, on the transistors with the extracted slice and the routed input registers. ``README.md`` gives the same figures of each corner beside those of the schematic slice (commit 0d41ac8).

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
     - extracted slice
   * - Read access
     - at most 5 ns
     - 3.02 ns
     - ``ss_1v62_m40c``
     - extracted slice
   * - Bitline split when the isolation turns off
     - at least 100 mV
     - 672 mV
     - ``fs_1v62_125c``
     - extracted slice
   * - Read energy
     - at most 3 pJ
     - 4.44 pJ, **missed**, out of reach
     - ``tt_1v80_27c``
     - extracted slice
   * - Sense offset sigma, 50 samples
     - at most 15 mV
     - 14.29 mV
     - ``tt_1v80_27c``
     - extracted periphery
   * - Read noise margin, mean - 3 sigma, 30 samples a corner
     - at least 80 mV
     - 194 mV
     - ``sf_1v62_125c``
     - schematic
   * - Standby current (stretch)
     - at most 10 uA
     - 25.9 uA, missed
     - ``ff_1v98_125c``
     - extracted slice
   * - Model access against the transistors
     - at most 10%
     - 0.48%
     - ``tt_1v80_27c``
     - model and extracted slice
   * - Logic bench, failed checks
     - 0
     - 0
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
     - 0.093 ns
     - slow
     - routed layout
   * - Hold and removal slack of ``edeon_front``, 5% derate
     - at least 0 ns
     - 0.027 ns
     - slow
     - routed layout
   * - Byte write, wrong bits (own row)
     - 0
     - 0
     - every corner
     - extracted slice
   * - Periphery alone, ``sae`` to ``dout`` with a 100 mV split (``signoff/edeon_io.toml``)
     - at most 1.3 ns
     - 1.256 ns
     - ``ss_1v62_m40c``
     - extracted ``edeon_io``
   * - Split at the amplifier's inputs when ``sae`` fires (own row)
     - at least 100 mV
     - 278 mV
     - ``sf_1v62_125c``
     - extracted slice

.. image:: access_corners.png
   :alt: Read access and bitline split at each corner

.. list-table:: The ``pattern`` bench at each corner, extracted slice
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Split (mV)
     - Split at the amplifier (mV)
     - Kick (mV)
     - Swing (mV)
     - Write flip
     - Energy (pJ)
   * - ``tt_1v80_27c``
     - 2.03
     - 940
     - 394
     - 62
     - 1604
     - 0.31
     - 4.44
   * - ``ss_1v62_m40c``
     - 3.02
     - 1025
     - 349
     - 55
     - 1533
     - 0.28
     - 3.52
   * - ``ff_1v98_125c``
     - 1.61
     - 903
     - 334
     - 63
     - 1712
     - 0.37
     - 6.25
   * - ``sf_1v62_125c``
     - 2.44
     - 856
     - 278
     - 62
     - 1429
     - 0.28
     - 3.64
   * - ``fs_1v62_125c``
     - 2.57
     - 672
     - 319
     - 54
     - 1173
     - 0.38
     - 3.68

.. list-table:: The ``byte_write`` bench at each corner, extracted slice
   :header-rows: 1

   * - Corner
     - Wrong bits
     - Access (ns)
   * - ``tt_1v80_27c``
     - 0
     - 2.05
   * - ``ss_1v62_m40c``
     - 0
     - 3.04
   * - ``ff_1v98_125c``
     - 0
     - 1.61
   * - ``sf_1v62_125c``
     - 0
     - 2.48
   * - ``fs_1v62_125c``
     - 0
     - 2.61

Split is the difference of the column 15 bitlines when ``isolate`` crosses vdd/2 and the amplifier inputs are cut off, the split at the amplifier the difference of bit 15's amplifier inputs when ``sae`` crosses vdd/2, kick the largest drop of the high column 15 bitline from the cut until the precharge, swing the largest drop of a column 15 bitline when the wordline falls, and write flip the time for the written column 15 cell to flip as a share of its wordline pulse (own row, at most 0.5; 0.38 at worst, ``fs_1v62_125c``). The project's own rows also hold, at every corner: no overlap of the precharge with a wordline or a write enable (0 ps), no output set after a reset that aborts a read (0 bits), the last of 15 amplifiers resolved before the precharge, with a 3 sigma offset against the smallest split (at least 345 ps, ``ff_1v98_125c``, extracted periphery), no wrong bit in ``byte_write``, the model's access under 5 ns (2.91 ns at worst, ``ss_1v62_m40c``), and the model within 10% of the 16x16 path (0.65% at worst, ``ff_1v98_125c``). The model's stage from the replica trip to ``sae`` at 16x16 is 0.240 ns at typical against the plan's 0.4 ns (own row ``sense_delay``).

``byte_write`` writes words 5 and 10 a byte at a time under the masks 01 and 10, with the masked byte's ``din`` the inverse of what it holds and a write of the other byte between each write and its read, then both bytes under the mask 11, and reads each word back: ten cycles. Its access is that of its four reads, of which the first after reset, with every output rising, is the slowest; at ``ss_1v62_m40c`` it is a little longer than the slowest read of ``pattern``, whose first read leaves bit 0 low. The write flip counts the writes that enable the byte of bit 15.

One read
~~~~~~~~

.. image:: read_waveform.png
   :alt: One read at the typical corner

The plot is read 48 of the ``pattern`` run at ``tt_1v80_27c`` (word 15, 0xAAAA, extracted column) in the clean-clone CI run on commit 0d41ac8, before the periphery was drawn; it was not drawn again with the extracted slice. ``rwl`` rises 0.85 ns after the clock edge and the wordline of word 15 at 0.86 ns. ``isolate`` rises at 1.02 ns, the wordline falls and ``sae`` rises at 1.16 ns, and ``dout15`` crosses vdd/2 at 1.74 ns. The waveforms are saved every 0.1 ns, so fast edges look coarse.

Read energy by block
~~~~~~~~~~~~~~~~~~~~

The ``energy`` bench types out the macro with a supply for each block and reads three words whose outputs all change, as the reads of ``pattern`` do. Its figures come from ``signoff sim signoff/edeon.toml energy --corner tt_1v80_27c`` on commit 0d41ac8, extracted column, with the routed input registers. The sign-off does not run this bench, since no row reads it, and it was not run again with the extracted slice, where it gives the whole periphery as one block. The budget is that of the second design.

.. list-table:: Energy a read at ``tt_1v80_27c``
   :header-rows: 1

   * - Block
     - Energy (pJ)
     - Budget (pJ)
   * - Input registers and clock gate (``edeon_front``)
     - 0.27
     - 0.27
   * - Array: 15 columns and the drawn unit, with their precharge
     - 0.88
     - 0.55
   * - Decoder and wordlines
     - 0.29
     - 0.25
   * - 16 sense amplifiers
     - 0.39
     - 0.48
   * - 16 output latches and drivers, with their 10 fF loads
     - 0.50
     - 0.42
   * - 16 write drivers
     - 0.001
     -
   * - Timer: trip latch, ``wl_en``, ``sae``, ``isolate``, ``write_go``, ``we_en0``, ``we_en1``, ``pre_b`` drivers
     - 0.84
     - 0.75
   * - Clock driver
     - 0.07
     - 0.07
   * - **Total**
     - **3.24**
     - **2.79**

In the timer, ``sae`` takes 0.19 pJ, ``wl_en`` 0.17 pJ, ``isolate`` 0.12 pJ, ``pre_b`` 0.11 pJ and ``trip`` 0.08 pJ; ``write_go`` and the two write enables take under 0.001 pJ on a read. The byte mask's registers sit behind the write clock gate with ``din``, so the registers take no more on a read than before the mask (0.27 pJ). The total differs a little from ``pattern`` because the words, the addresses and the cycles read differ, and the bench's 0.1 ns step moves a block's figure by up to 0.03 pJ between runs of circuits that differ elsewhere (design notes, "Energy trims of the read path"). The read energy row is missed and out of reach in this architecture after three recorded attempts and the last four trims found in the netlists. It stays open in ``signoff/pending`` with its best figure, 3.28 pJ in ``pattern`` (3.44 pJ before the trims), on the schematic slice; with the slice drawn and extracted it is 4.44 pJ (commit 93778ef), since every copy of the periphery adds wire to ``sae``, the bitlines, the sense outputs and its output latch. The floor lies in the array, whose charge a read is the cell current times the time the wordline is open, and in the timer, whose global nets are the gate loads of 16 or 17 blocks. The attempts, the trims and the floor are in the design notes (notes "Read energy, second design", "Read energy after the byte mask" and "Energy trims of the read path").

Standby current by block
~~~~~~~~~~~~~~~~~~~~~~~~

The ``standby`` bench holds the macro idle after a reset, with the clock stopped, ``ce`` low and a supply for each block, and averages each supply's current from 30 to 40 ns. The figures by block come from the clean-clone run on commit 0d41ac8 at ``ff_1v98_125c``, where leakage is largest, before the periphery was drawn; on the extracted slice the bench gives the periphery as one block and was not split again.

.. list-table:: Standby current at ``ff_1v98_125c``
   :header-rows: 1

   * - Block
     - Current (uA)
   * - Decoder: 17 wordline drivers and two predecoders
     - 13.24
   * - Timer
     - 5.33
   * - 16 output latches and drivers
     - 3.85
   * - Input registers (``edeon_front``)
     - 0.15
   * - Array: 272 cells with their precharge
     - 0.11
   * - 16 sense amplifiers and 16 write drivers
     - 0.01
   * - **Total**
     - **22.7**

The row is a stretch row (10 uA) and gates nothing. The off pull-ups of the 16 data wordline drivers, 5.2 um each for the 150 ps wordline rise, leak most; the replica driver is half that size.
Mismatch
~~~~~~~~

.. image:: mismatch_histograms.png
   :alt: Offset and read noise margin histograms

The histograms come from ``make mismatch`` on commit 5f9d711, with the 0.64 um isolation devices: 300 samples at the corner where each row is worst (seeds 10001 to 10300), on the schematic. The offset sigma there is 8.65 mV at ``ss_1v62_m40c`` (worst sample -25.7 mV) against 15 mV, and the read noise margin's mean - 3 sigma 201.5 mV at ``sf_1v62_125c`` against 80 mV. ``doc/mismatch.rst`` has the whole record.

Corners outside sign-off
~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench, ``byte_write`` among them, was also run at seven crossing corners (``make crossings`` on commit 5f9d711, with the byte write and the energy trims): slow and hot, fast at low supply and hot, fast and cold at high supply, both skewed processes cold, and the estimated wire loads at the far ends of their spread. Every row of the specification and every own row held there, with no wrong bit in ``byte_write``; two budget figures missed. The amplifier resolved 100 mV in 559.2 ps at ``ss_1v62_125c`` against its 500 ps budget, 48 ps more than before the 0.64 um isolation devices (design notes, "Amplifier slow at slow and hot" and "Energy trims of the read path"). The output edges, 10-90% into 10 fF, took up to 219 ps against the first design's 150 ps at five of the seven corners, since the output driver was cut to 1/0.42 um; the output still settles within 0.61 ns of the sense output, inside the second design's 0.8 ns (design notes, "Read energy, second design"). The slowest read there took 3.03 ns (``byte_write`` at ``ss_1v62_125c``) and the smallest split was 681 mV (``pattern_short`` at ``ss_1v62_125c``). The drawn slice's own row and the offset ran again at the seven crossings on commit 16ab585: ``sae`` to ``dout`` took 0.55 to 1.29 ns (at most 1.3 ns), and the offset sigma of the extracted periphery 12.9 to 15.2 mV over 50 samples, over the 12 mV that the split budgets at every crossing and over the row's 15 mV, held at typical, at ``ff_1v98_125c_wire_high``. ``doc/crossings.rst`` has the record.

Drawn bit slice
~~~~~~~~~~~~~~~

.. list-table::
   :widths: 70 30

   * - .. image:: edeon_unit_layout.png
          :alt: The drawn unit
     - .. image:: edeon_io_layout.png
          :alt: The drawn column periphery

Column 15 and the replica column are drawn by ``layout/edeon_unit.py`` under the kit's ordinary logic rules (left): 16 data cells beside 16 replica cells in mirrored rows, with their precharge at the top: two 0.42 um devices on ``bl`` and ``blb``, and one on ``rbl``. The unit is 14.06 by 26.88 um, with cells of 5.53 by 1.55 um. In the clean-clone run on commit 93778ef, ``signoff/edeon_unit.toml`` found no DRC violation in KLayout or Magic, matched 195 devices and 23 ports in LVS, and gave a bit 15 split of 175 to 219 mV over the five corners when ``rbl`` crosses vdd/2 (at least 100 mV).

The periphery of one bit, ``edeon_io``, is drawn by ``layout/edeon_io.py`` at the same 5.53 um pitch, 30.24 um tall (right): write pull-downs, hold devices, isolation pair, amplifier and its pfets, output latch and driver, and the write logic at the bottom. It sits under its column with the two boundaries touching, and 16 copies abut side by side on ``vdd``, ``vss``, ``sae``, ``isolate``, ``we_en`` and ``rst_n``; the ``we_en`` line is cut where bits 7 and 8 meet, since the two bytes have their own write enables. The isolation pfets, the input pair and the latch nfets are mirror pairs about the column's axis, with the current running down in both halves, a dummy at each end of each row, and the same inner diffusion; ``bl`` and ``blb`` reach the pair by mirrored met2 of equal length, ``sae`` comes down in two mirrored spines, and the ``disarmed`` node of the output latch is shielded from the sense outputs. In the same run ``signoff/edeon_io.toml`` found no DRC violation, matched 43 devices and 12 ports, extracted 61.20 fF of wiring, and timed ``sae`` at vdd/2 to ``dout`` within 10% of vdd at 0.67 to 1.26 ns over the five corners with a 100 mV split and 10 fF (at most 1.3 ns).

Every macro bench simulates column 15 and the replica column, and all 16 copies of ``edeon_io``, as extracted, with capacitance only.

What the drawn pair does not model
   The kit's devices carry random mismatch only: each device's threshold and current factor get their own draw from the ``_mm`` sections, scaled by its area. They carry no gradient across the die, no well proximity (the shift of a device's threshold near the edge of its n-well) and no stress from the trench isolation around a diffusion, and the extraction gives capacitance only. A linear gradient across the input pair adds an offset that the mirror does not cancel, where a common-centroid cross-quad would. The layout keeps the mirror: a cross-quad fits the width, but its two inputs would cross between its rows, so the two sides would no longer carry the same wire, and the drawn slice's offset has so far come from its wiring, not from its devices (``doc/design_review.rst``, case 34). Neither a gradient nor well proximity can be checked with these models, so the layout spends no area on guarding against them beyond the dummies and the equal distance of both halves from every well edge that the mirror gives. The offset sigma of the drawn slice is 14.29 mV at ``tt_1v80_27c`` against 9.21 mV on the schematic at the same sizes, with the same random mismatch; the cause of that spread was not found (design notes, "Offset spread wider on the drawn slice").

Timing model
------------

``model/edeon_sram16x16.sv`` is a real-number SystemVerilog model with the macro's ports, for your logic simulation. It holds the RTL of the input registers and a behavioural array, drives ``dout`` unknown from the start of a read until its access time and the word after it, and follows the cycle rules above: a read or write on each rising edge with ``ce``, nothing with ``ce`` low, and ``rst_n`` clearing ``dout`` and ending an access. Its access time is the sum of one equation a part of the read path, each an intrinsic delay plus a slope times the load that the part drives, counted from ``ROWS`` and ``COLUMNS``. The equations are fitted on 4x4 and 8x8 paths simulated from the macro's own blocks at each corner (``doc/model.rst``). ``model/edeon_core_model.sv`` takes ``ROWS`` and ``COLUMNS`` apart, so you can ask it for another shape.

.. list-table:: Model at 16x16 against the transistors (``model`` bench in the clean-clone run on commit 0d41ac8)
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - 16x16 path access (ns)
     - Error
     - Model cycle (ns)
     - Trip to ``sae`` (ns)
   * - ``tt_1v80_27c``
     - 1.911
     - 1.885
     - +1.37%
     - 2.749
     - 0.183
   * - ``ss_1v62_m40c``
     - 2.922
     - 2.891
     - +1.08%
     - 4.378
     - 0.261
   * - ``ff_1v98_125c``
     - 1.502
     - 1.483
     - +1.27%
     - 2.055
     - 0.157
   * - ``sf_1v62_125c``
     - 2.341
     - 2.309
     - +1.38%
     - 3.357
     - 0.226
   * - ``fs_1v62_125c``
     - 2.465
     - 2.435
     - +1.24%
     - 3.436
     - 0.215

At ``tt_1v80_27c`` the model's 1.911 ns is 0.27% longer than the 1.906 ns of the bench's own read of the whole macro with the extracted column (limit 10%). The cycle is longer than before the energy trims (2.749 against 2.458 ns at ``tt_1v80_27c``), since the 0.42 um precharge devices restore the bitlines more slowly; it stays well inside the 10 ns clock period.

The same equations at larger sizes were held against transistor paths of that size, which keep the 16x16 timer and drivers, at two corners. These runs are of the circuits before the byte write step and its energy trims, and were not repeated:

.. list-table:: Model against paths of each size (16x16: ``model`` bench on commit 0985d5e; 32x32 and 64x64: ``make model-large`` on commit 0e4d8d2)
   :header-rows: 1

   * - Size
     - Corner
     - Model access (ns)
     - Path access (ns)
     - Error
     - Model cycle (ns)
   * - 16x16
     - ``tt_1v80_27c``
     - 1.869
     - 1.842
     - +1.5%
     - 2.458
   * - 16x16
     - ``ss_1v62_m40c``
     - 2.841
     - 2.810
     - +1.1%
     - 3.801
   * - 32x32
     - ``tt_1v80_27c``
     - 2.361
     - 2.233
     - +5.7%
     - 3.130
   * - 32x32
     - ``ss_1v62_m40c``
     - 3.595
     - 3.446
     - +4.3%
     - 4.825
   * - 64x64
     - ``tt_1v80_27c``
     - 3.343
     - 2.928
     - +14.2%
     - 4.471
   * - 64x64
     - ``ss_1v62_m40c``
     - 5.102
     - 4.622
     - +10.4%
     - 6.875

Above 16x16 the model reads late, so use it there as a pessimistic estimate. The output stage grows more slowly with the columns than its equation, and the decode and the restore more slowly with the rows. Both larger paths read the right word at both corners, so the present timer, with its 16x16 sizes, serves arrays up to 64x64 at those corners. The other three corners were not run at 32x32 and 64x64. A shape that is not square is an estimate, since square paths cannot tell a row slope from a column slope: at ``ss_1v62_m40c`` the model gives 4.110 ns for 64 rows by 16 columns and 4.022 ns for 16 rows by 64 columns (``model`` bench in the clean-clone run on commit 0d41ac8).

Input registers
---------------

``edeon_front`` is synthesised by Yosys with the kit's clock gate on the ``din`` and ``wmask`` registers, so they are clocked only on writes, and placed and routed by the kit's stock OpenROAD flow. The routed netlist is the one simulated inside the macro, without its wiring parasitics. The flow times it at the kit's slow (``ss_n40C_1v60``) and fast (``ff_100C_1v95``) Liberty corners with a 5% derate, with the inputs given a setup of 1 ns and a hold of 0.3 ns at the ``clk`` pin (``doc/flow.rst``).

.. list-table:: Routed input registers (``flow`` bench, same clean-clone run)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Routing violations
     - 0
     -
   * - Worst setup and recovery slack (ns)
     - 0.093
     - 0.689
   * - Worst hold and removal slack (ns)
     - 0.027
     - 0.200

The flow starts from the project's gated netlist, so the 16 ``din`` and 2 ``wmask`` registers are clocked only on writes, and its hold repair pads the ``din`` and ``wmask`` inputs so that the 0.3 ns hold at the pins holds behind the clock gate.

What applies and what was not run
---------------------------------

- The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure applies. The sense amplifier is a regenerative latch that is reset every cycle.
- No noise figure is given. ngspice has no periodic noise analysis, and its devices are silent in a transient.
- Only the unit of column 15 and the replica column is drawn. The other 15 columns, the decoder, the timer and the column periphery are schematics with estimated wire loads, and the extraction is of capacitance only.
- The ``pattern`` bench runs on nominal devices only, not under mismatch. Mismatch is held by the offset and read noise margin rows.
- The model's comparison with the whole macro runs at ``tt_1v80_27c`` only; at the other corners it is compared with the 16x16 path. The 32x32 and 64x64 paths run at ``tt_1v80_27c`` and ``ss_1v62_m40c`` only, outside CI, and were last run before the byte write step's energy trims.
- The steps and variants of the second design's read energy before commit f9a319e were run on a working tree that no commit holds (design notes).
- The routed input registers are simulated in the macro without their wiring parasitics, their timing uses the flow's one RC extraction, and their GDS was not checked by DRC or LVS. The 1 ns minimum delay given to ``done`` in their constraints was read from ``pattern_short`` at ``tt_1v80_27c`` and ``ss_1v62_m40c`` only.
- The logic bench and the reset test use the model's default timing (the plan's budget at ``ss_1v62_m40c``), not a fitted corner; the logic bench runs on the RTL of ``edeon_front``, and the reset test on the RTL and the routed gates.
- ``byte_write`` writes two words, each byte 0 in one word and 1 in the other under each single-byte mask; it does not write every byte of each word in both polarities, which took twice the time (design notes, "Byte write bench too long"). A write with both mask bits clear is covered by the logic bench only.
- Standby current misses its stretch limit, and read energy misses its limit (see above).

Design notes
============

Each note records a design failure that was met, its cause and its fix. Figures are from the bench named in the note, on the schematic, or with column 15 extracted where the note says so.

Bitcell and array
-----------------

Replica cell stronger than a data cell
   The replica cell has its ``q`` tied to ``vss``, so the access device alone sets its current, 1.3 to 1.35 times the read current of a data cell (``unit_split``). The split at the trip is therefore smaller than the replica term of the plan, 142 to 177 mV over the corners against 170 to 240 mV. It still clears the 100 mV limit, so the tie is kept.

Drawn unit
----------

First DRC findings of the drawn cell
   The first draw of ``edeon_unit`` broke four rules, all mended in ``layout/edeon_unit.py``. The pull-down gate (0.15 um) met the 0.3 um pull-up gate through a 55 nm strip that left a 105 nm neck (poly.1a), so the pull-up gate now reaches 225 nm past its diffusion and the joint is 150 nm wide. The n diffusion widens from the access width to the pull-down width 75 nm above the wordline, and the pull-down gate sat only 205 nm above that step (Magic's poly.7), so it now sits 250 nm above it. The margin wordline contacts of two rows that share a bitline edge were 160 nm apart (poly.2), so the pads now sit 25 nm further from the edge. A 190 nm strip of p implant was left between the opening around the gate contacts and the n-tap island (psdm.2), so the p implant now stays off the centre strip of the cell, which holds no p diffusion.

Bitline load below the estimate
   The extracted bitlines of the drawn unit carry 4.2 to 4.3 fF of wiring, against the 5 fF estimated for a column of 2.9 um cells, because the drawn cell is 1.55 um high. The lighter column-15 bitline swings further before the wordline ends: ``pattern_short`` at ``tt_1v80_27c`` gave a swing of 1585 mV with the extracted unit against 1412 mV on the schematic, with the access, split and energy nearly unchanged.

Drawn periphery
---------------

First DRC and LVS findings of the drawn periphery
   The first draw of ``edeon_io`` broke ten rules, all mended in ``layout/edeon_io.py``. The tap rails had an mcon on every contact, 0.17 um apart (ct.2, 0.19 um), so only every other contact now carries one. Gate pad levels 0.40 um apart left 0.12 um of met1 between a via pad and the wire of the next level (m1.2), so the levels are now 0.44 um apart, and the output latch's vertical tracks moved from a 0.34 um to a 0.40 um pitch (m2.2). The ``we_en`` contacts and the isolation dummies' gate contacts sat 0.145 and 0.18 um from the taps below them (licon.9, licon.14), and now sit 0.255 um away. The latch nfets' gate contacts sat 0.14 um from the wide part of the input pair's diffusion (licon.14, poly.4), and now sit under the input gate contacts, clear of it. The contacts of the hold gates and of ``isolate`` had their own npc boxes 0.11 um apart (npc.2), and now share one. The inner contacts of the amplifier's dummies fell on a 2.5 nm offset (x.1b), and now snap to the grid. The li of each tap rail stopped 95 nm short of a dummy's li (li.1), and now runs the length of the tap. The pads of the hold gates sat 0.15 um from the li of the hold devices (li.3), so gate pads now sit 0.36 um beyond a diffusion edge. LVS then found the four ``pull_enable`` fingers in two pairs of their own: the li from their two ``pull`` contacts to the strap between the rows stopped 15 nm short of the contacts' stripes. The strap now starts on the stripes.

Unequal wire on the sense outputs
   The first extraction of ``edeon_io`` gave ``sense_zero_b`` 3.08 fF of wiring against 2.54 fF on ``sense_one_b``, because the clear row, which ``sense_zero_b`` feeds, sits below the set row, which ``sense_one_b`` feeds. The output latch was built to load both amplifier outputs alike, since an unequal gate load had once given the amplifier 28 mV of offset. The ``sense_one_b`` wire now runs on beside the clear row as far as ``sense_zero_b`` does, and the two carry 3.07 and 3.09 fF (``signoff extract signoff/edeon_io.toml edeon_io`` on commit 3b1b0d9).

Drawn periphery, second floorplan
---------------------------------

First floorplan too slow and offset
   The first floorplan of ``edeon_io`` (commit e90eaa7) stacked, from the top, the write pulls, the write logic, the hold devices, the isolation pair, the amplifier, the latch pfets and the output latch in four rows, 38.2 um in all. It passed DRC and LVS, but simulated extracted it failed its rows:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Schematic
        - Extracted
        - Bar
      * - ``io_resolution`` at ``ss_1v62_m40c``, first read after reset
        - 1.27 ns
        - 1.74 ns
        - at most 1.3 ns
      * - nominal offset at ``tt_1v80_27c``
        - -1.1 mV
        - -25.5 mV
        - sigma at most 12 mV
      * - 50-sample offset sigma at ``tt_1v80_27c``
        - 9.0 mV
        - 13.4 mV
        - at most 12 mV
      * - macro read energy, ``pattern`` at ``ss_1v62_m40c``
        - 2.60 pJ
        - 3.29 pJ
        - at most 3.28 pJ at ``tt_1v80_27c``

   The rows come from ``signoff sim signoff/edeon_io.toml io_resolution --corner ss_1v62_m40c``, and from ``signoff sim CONFIG offset --corner tt_1v80_27c`` with ``--samples 0`` for the nominal offset, where CONFIG includes ``signoff/edeon.toml`` and lists ``edeon_io`` as drawn. The rows of the read energy came from ``pattern`` on the same configuration; it was not run again for this note.

   The cause was wire. The nets that switch on every read ran the height of the cell: ``sae`` from the amplifier down to the arming row (5.77 fF of wiring), ``disarmed`` (5.19 fF) and ``q_b`` (4.72 fF) between the four output rows, and the bitlines down past the write logic to the isolation pair (3.3 fF each). The long runs also coupled unequally to the two halves of the amplifier: ``sae`` gave ``sense_one_b`` 0.73 fF against 0.44 fF on ``sense_zero_b``, and ``xsense_input_one`` 0.125 fF against 0.066 fF.

Second floorplan
   The second floorplan is 28.0 um high. From the top, it holds the write pulls, with ``pull_enable`` turned across the axis between the two bitline devices; the hold devices, with a finger of ``hold_enable`` on each side; the isolation pair, the amplifier and the latch pfets as before; the set and clear gates in one row; the arming latch and the driver in one row; and the enable and data inverters at the bottom, beside the ``din`` pin. The static write nets (``din``, ``din_b``, ``we_en`` and ``enable_b``) run in met2 tracks at the cell's edges, 0.2 and 0.6 um from each side.

   Three parts of it keep the amplifier's halves alike. On the latch pfet row, ``sae`` runs on the level between the ``sense_zero_b`` and ``sense_one_b`` levels; with ``sae`` on the top level beside ``sense_zero_b``, the offset was -77 mV. ``sae`` comes down from its line in two mirrored met1 spines at the cell's edges; with one spine, ``xsense_input_one`` took 0.018 fF more from ``sae`` than ``xsense_input_zero``, worth -10 mV. The sense gates of the set and clear rows stand at the rows' outer ends, mirrored, and fed from mirrored spines.

   After the redraw (``signoff extract signoff/edeon_io.toml edeon_io`` on the commit that adds this note), the wiring of the nets that switch on a read is as follows, in fF:

   .. list-table::
      :header-rows: 1

      * - Net
        - First floorplan
        - Second floorplan
      * - ``sae``
        - 5.77
        - 5.84
      * - ``disarmed``
        - 5.19
        - 2.49
      * - ``q_b``
        - 4.72
        - 3.18
      * - ``bl``, ``blb``
        - 3.28, 3.31
        - 3.27, 3.36
      * - ``sense_one_b``, ``sense_zero_b``
        - 3.07, 3.09
        - 2.83, 2.75
      * - ``q``
        - 2.42
        - 1.79
      * - ``isolate``
        - 1.43
        - 1.56

   The total wiring of the cell rose from 54.3 to 56.6 fF (``signoff run signoff/edeon_io.toml --only drc,lvs,pex,faults -v``, which also passed DRC in KLayout and Magic, LVS and the planted fault ``io_latch_missing_via``). Only ``disarmed``, ``q_b`` and ``q`` fell by a third or more. The bitlines kept their wire, though they are half as long: the folded pulls and the hold devices put gates and the ``we_en`` track beside them. ``sae`` gained the second spine.

Second floorplan still short of its rows
   ``io_resolution`` (``signoff sim signoff/edeon_io.toml io_resolution --corner NAME`` on the commit that adds this note) gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``sae_to_dout_ns``
        - Bar
      * - ``ss_1v62_m40c``
        - 1.648 (first read after reset)
        - at most 1.3
      * - ``tt_1v80_27c``
        - 1.036
        - at most 1.3
      * - ``ff_1v98_125c``
        - 0.775
        - at most 1.3
      * - ``sf_1v62_125c``
        - 1.298
        - at most 1.3
      * - ``fs_1v62_125c``
        - 1.318
        - at most 1.3
      * - ``ss_1v62_125c`` (``crossings/edeon_io_crossings.toml``)
        - 1.616
        - at most 1.3

   The nominal offset at ``tt_1v80_27c`` was -20.4 mV against -1.1 mV on the schematic, and the 50-sample run (``signoff sim CONFIG offset --corner tt_1v80_27c -j 2``) gave a sigma of 13.9 mV, with offsets from -53.0 to +6.0 mV, against the 12 mV that the split needs. ``disarmed``, which falls with ``sae`` on the first read, couples 0.082 fF to ``sense_one_b`` and none to ``sense_zero_b``; with that coupling moved to ground in a scratch copy of the extracted netlist, the nominal offset was -5.6 mV, so it is worth about -15 mV. The coupling is the sum of small pieces around the ``disarmed`` gate of the set row, which stands next to the ``sense_one_b`` spine and is crossed by the ``sense_one_b`` wire; it did not fall when the ``sense_one_b`` devices of the set row were split into strips of their own, and it did not fall when the sense outputs were dropped to the set row from the latch pfets' drains. The sizes of the output latch were not changed, so the first read after reset stays slower than the schematic's 1.27 ns.

Drawn periphery, third draw
---------------------------

The third draw of ``edeon_io`` (``layout/edeon_io.py``) draws the output latch at the sizes of commit 90072f8, which doubled the set pull-up, the clear stack, the four sense-gated devices and the driver. It keeps the second floorplan: the set and clear rows are 0.84 um high on both strips, the 0.42 um devices of those rows keep to the side of the gate pads on stepped strips, and ``driver_up`` is one 2 um finger. The cell is 5.53 by 30.24 um, 2.24 um higher than the second floorplan. Unless a note says otherwise, each figure below comes from layout commit b05186d; commit b2e8dcb adds a check of the top edge and leaves the geometry unchanged.

Schematic offset moved by the new sizes
   You judge the drawn block's nominal offset against the schematic's at the same sizes. With the sizes of 90072f8, ``signoff sim CONFIG offset --corner NAME --samples 0 --schematic`` gives +4.00 mV at ``tt_1v80_27c``, +1.07 mV at ``ss_1v62_m40c`` and +3.22 mV at ``fs_1v62_125c``, where CONFIG includes ``signoff/edeon.toml`` and lists ``edeon_io`` as drawn. With the output latch of a4a7dfa it gives -1.07 mV at ``tt_1v80_27c``, the -1.1 mV of the second floorplan's note. The first commit of this draw (46ff621) was judged against that old figure: its -0.49 mV stood 4.5 mV below the new one.

``disarmed`` on ``sense_one_b``
   With the new sizes drawn into the second floorplan (on the working tree, which no commit holds), ``disarmed`` coupled 0.083 fF to ``sense_one_b`` and none to ``sense_zero_b``, and the nominal offset at ``tt_1v80_27c`` was -13.4 mV. Extractions of copies of the layout with the ``disarmed`` and ``sense_one_b`` nets cut into pieces (Magic, outside CI) split the 0.083 fF as follows: 0.048 fF between the ``disarmed`` gate of the set row and the ``sense_one_b`` gate 0.95 um beside it, over the whole height of the row; 0.019 fF between the ``sense_one_b`` wire on level 0 and the ``disarmed`` pad on level 2; 0.008 fF where that wire crosses the ``disarmed`` gate. Moving the ``sense_one_b`` spine by up to 0.18 um changed the coupling by less than 0.001 fF. The clear row mirrors the set row, but there the gate beside ``sense_zero_b`` is the static ``rst_n``.

   The set row now has a vss poly line between the ``sense_one_b`` strips and the ``disarmed`` strips, for which the ``disarmed`` gate moved 30 nm towards the axis. Supply stubs on level 1, vss under ``sense_one_b`` and vdd under ``sense_zero_b``, shield the level 0 wires, and supply li covers the ``disarmed`` and ``rst_n`` gates where those wires cross them. ``disarmed`` and ``q_b`` moved to the last level, below the ``rst_n`` line, and the ``disarmed`` track moved 0.16 um away from its gate and the spine. ``disarmed`` now couples 0.0092 fF to ``sense_one_b`` and none to ``sense_zero_b`` (``signoff extract signoff/edeon_io.toml edeon_io``). Before the last of these steps the coupling was 0.0103 fF, and in a copy of that extracted netlist with it moved to ground the nominal offset at ``tt_1v80_27c`` rose by 1.6 mV.

``sae`` unequal on the sense outputs
   With ``disarmed`` shielded (commit 46ff621), ``sae`` coupled 0.5605 fF to ``sense_one_b`` and 0.5728 fF to ``sense_zero_b``, and the nominal offset at ``tt_1v80_27c`` was -0.49 mV. In the latch pfet row the ``sae`` wire on level 1 crosses the ``sense_zero_b`` gate, which runs up to level 0, while the ``sense_one_b`` gate stops at level 2. A copy of the extracted netlist with the two couplings equal gave +1.46 mV. The ``sense_one_b`` wire on level 2 now runs 80 nm past its pad under the ``sae`` wire, a length found by extraction, and the two couplings are 0.5692 and 0.5693 fF.

Bitlines open under the unit
   With the boundary of ``edeon_io`` on the bottom boundary of ``edeon_unit``, the unit's met2 bitlines started 0.265 um above its boundary, so ``bl`` and ``blb`` were open. They now run to the unit's bottom boundary (``layout/edeon_unit.py``), and the slice's run to its top boundary, where they meet. The slice keeps every other layer at least half its spacing inside its top edge and checks that as it draws; its li stops 0.235 um inside and the unit's 0.255 um. ``signoff run signoff/edeon_unit.toml --only drc,lvs,pex`` passes on commit b2e8dcb, and the wiring of ``bl`` and ``blb`` in the unit rose by 0.02 fF each, to 4.32 and 4.24 fF.

   A scratch layout outside the project placed two slices side by side at 5.53 um, with the unit on the first one boundary to boundary and its column origin over the slice's origin. The kit's KLayout deck (``sky130A_mr.drc`` with ``feol``, ``beol`` and ``offgrid`` on one thread) found no error in it, and ``bl`` and ``blb`` each formed one met2 shape across the joint. The same check on the unit before the change found both bitlines open, and with the unit moved 0.4 um down into the slice the deck reported li.3. Magic's DRC was not run on the joint.

Results of the third draw
   On the commit that adds this note, ``signoff run signoff/edeon_io.toml --only drc,lvs,pex,faults -v`` passes DRC in KLayout and Magic, LVS (43 devices and 12 ports) and the planted fault ``io_latch_missing_via``, taken again on the new script. The total wiring is 61.25 fF. The wiring of the nets that switch on a read, in fF (``signoff extract signoff/edeon_io.toml edeon_io``):

   .. list-table::
      :header-rows: 1

      * - Net
        - Second floorplan
        - Third draw
      * - ``sae``
        - 5.84
        - 6.22
      * - ``isolate``
        - 1.56
        - 1.56
      * - ``bl``, ``blb``
        - 3.27, 3.36
        - 3.27, 3.36
      * - ``sense_one_b``, ``sense_zero_b``
        - 2.83, 2.75
        - 3.04, 2.91
      * - ``q``, ``q_b``
        - 1.79, 3.18
        - 1.89, 3.35
      * - ``disarmed``
        - 2.49
        - 2.95
      * - ``dout``
        - not given
        - 1.88

   ``io_resolution.sae_to_dout_ns``, from ``signoff sim signoff/edeon_io.toml io_resolution --corner NAME``, and at ``ss_1v62_125c`` from ``crossings/edeon_io_crossings.toml``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Second floorplan (ns)
        - Third draw (ns)
        - Bar (ns)
      * - ``ss_1v62_m40c``
        - 1.648
        - 1.271
        - at most 1.3
      * - ``tt_1v80_27c``
        - 1.036
        - 0.844
        - at most 1.3
      * - ``ff_1v98_125c``
        - 0.775
        - 0.671
        - at most 1.3
      * - ``sf_1v62_125c``
        - 1.298
        - 1.059
        - at most 1.3
      * - ``fs_1v62_125c``
        - 1.318
        - 1.114
        - at most 1.3
      * - ``ss_1v62_125c``
        - 1.616
        - 1.294
        - at most 1.3

   Nominal offset, from ``signoff sim CONFIG offset --corner NAME --samples 0``, with ``--schematic`` for the schematic:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Schematic (mV)
        - Third draw (mV)
        - Difference (mV)
      * - ``tt_1v80_27c``
        - +4.00
        - +1.66
        - -2.34
      * - ``ss_1v62_m40c``
        - +1.07
        - -1.07
        - -2.15
      * - ``fs_1v62_125c``
        - +3.22
        - +0.98
        - -2.25

   The 50-sample run at ``tt_1v80_27c`` (``signoff sim CONFIG offset --corner tt_1v80_27c -j 2``) gave a sigma of 14.8 mV, with offsets from -37.4 to +34.9 mV, against 9.3 mV (-15.5 to +22.0 mV) on the schematic at the same sizes. That meets the row's 15 mV but not the 12 mV that the split needs. The wider spread is not the coupling of the sense outputs onto the amplifier's inputs: in copies of 24 of the samples with those couplings moved to ground, the mean rose by 6.9 mV and the spread stayed at 16.8 mV, against 17.0 mV for the same samples as drawn. Its cause is not found. The sense outputs still couple unequally to the inputs (0.126 fF from ``sense_one_b`` against 0.046 fF from ``sense_zero_b``), and in a copy of the extracted netlist with the ``sae`` wire already extended and those couplings moved to ground, the nominal offset at ``tt_1v80_27c`` was 6.8 mV higher. The ``energy`` and ``pattern`` benches were not run with this draw.

Timer and read energy
---------------------

Write pulse too short for the cell
   In the first ``pattern`` run at ``tt_1v80_27c`` the written cell flipped at 0.76 of its wordline pulse (``write_flip``, limit 0.5). ``we_en`` came from ``wl_en`` through a NAND2 and an inverter into 110 fF, so it rose about 30 ps after the wordline, and the cell opened on a bitline still near vdd. ``we_en`` now comes from ``write_go``, a lightly loaded copy of ``wl_en``, and rises after ``pre_b`` but ahead of the wordline. The flip fell to 0.28 of the pulse (``pattern_short`` at ``tt_1v80_27c``) without a longer pulse.

Read energy over the limit
   The first ``pattern`` run at ``tt_1v80_27c`` gave 5.36 pJ a read against the 3 pJ limit, and ``pattern_short`` 5.19 pJ for its one measured read. A copy of the short bench with separate supplies for each block split one read as follows: amplifiers, output latches and drivers 2.53 pJ, timer 1.29 pJ, bitline precharge 0.95 pJ, decoder 0.23 pJ, registers 0.18 pJ and clock driver 0.05 pJ. The replica trips about 30 ps after the wordline rises, and the bitline falls at about 4.5 V/ns, so the 150 to 270 ps from the trip to the end of the wordline sets a swing of 1.4 V. Three attempts were made.

   1. Speed the trip-to-wordline path (a wider trip inverter and ``wl_en`` pull-down, a stronger NAND3 pull-up and wordline pull-down), take ``sae`` from the trip instead of the latch, and halve the latch nfets (3/0.3 to 1.5/0.3) and shrink the tail (3 to 2 um) of the amplifier. The end of the wordline came 50 ps sooner after the trip, the offset sigma rose to 11.0 mV, and the read energy fell to 4.73 pJ.
   2. Drop the reset devices of the amplifier's inner nodes, which the latch nfets then charge to about vdd - Vt. The offset sigma was 10.7 mV and the read energy 4.56 pJ.
   3. Lengthen the access devices to 0.2 um and shrink the amplifier tail to 1.5 um. The bitline still swung 1.38 V, because the cell current falls as the bitline drops, and the read energy was 4.48 pJ while the amplifier's resolution at ``ss_1v62_m40c`` slowed from 245 to 274 ps. This change was not kept.

   The figures of the attempts are from ``pattern_short`` at ``tt_1v80_27c``, whose one measured read moves all 16 outputs as every read of ``pattern`` does. With the first two attempts kept, ``pattern`` at ``tt_1v80_27c`` gave 4.74 pJ, and the row stays open. The amplifiers alone take about 1.3 pJ, against 0.5 pJ budgeted with ``sae``, since the 1 um2 input pair that the offset needs also kicks both bitlines down by about 150 mV when ``sae`` fires. Meeting the limit needs a shorter wordline pulse than three gates after the trip allow, and a cheaper amplifier at the same offset.

Isolation devices wired gate for source
   The isolation PMOS of the first isolated read path had their gate on the bitline and their source on ``isolate``, so each amplifier input was charged from ``isolate`` once the bitline had fallen, and the bitline itself never reached it. The reads still returned the right data, since the falling bitline turned the device on, but the amplifier saw a split degraded by the ``isolate`` edge. In the sense bench at ``tt_1v80_27c`` the amplifier then resolved 100 mV in 375 ps, and in 197 ps with the gate on ``isolate`` and the source on the bitline. The offset sigma at the same sizes fell from 10.7 to 6.8 mV (``offset``, 50 samples at ``tt_1v80_27c``). The devices are now wired gate to ``isolate``, and the energy figures of the isolated probe in the plan were made with the swapped devices.

Isolation after sae
   With every timer device halved, ``isolate``, an inverter on the trip latch into 32 isolation gates, rose 384 ps after the trip and 220 ps after ``sae`` (``energy`` at ``tt_1v80_27c``), so the amplifiers fired on inputs still joined to the bitlines. A driver three times wider still rose 25 ps after ``sae``. An inverter on ``rbl`` alone rose in time but fell as ``rbl`` was restored, while ``sae`` was still high, so the inputs were joined to the precharging bitlines with the latch on, and the amplifiers drew 0.55 pJ instead of 0.38 pJ. ``isolate`` is now ``nand(rbl, sae_b)``. In a copy of the ``energy`` bench with probes at ``tt_1v80_27c`` it rose 56 ps after the trip and 132 ps ahead of ``sae``. It falls only once ``rbl`` is restored and ``sae`` is down.

Read energy, second design
   The second design keeps the blocks and the cycle and holds each block to a budget (2.79 pJ in all). Each attempt below was run through the ``energy`` bench at ``tt_1v80_27c`` (``signoff sim signoff/edeon.toml energy --corner tt_1v80_27c``, column 15 and the replica column extracted, routed input registers). The variants that were not kept were run on copies of the same deck.

   .. list-table:: Energy a read at ``tt_1v80_27c`` by block (pJ)
      :header-rows: 1

      * - Step
        - Array
        - Amplifiers
        - Output
        - Timer
        - Decoder
        - Total
      * - budget
        - 0.55
        - 0.48
        - 0.42
        - 0.75
        - 0.25
        - 2.79
      * - sized-down probe, isolation as first built
        - 0.78
        - 0.66
        - 0.34
        - 1.02
        - 0.25
        - 3.40
      * - 1. isolation wired right, input pair 1/0.7 um, latch nfets 0.6/0.3 um, tail 0.84 um
        - 0.82
        - 0.45
        - 0.50
        - 0.94
        - 0.25
        - 3.30
      * - 2. ``isolate = nand(rbl, sae_b)``, trip inverter 1.5/3 um, ``wl_en`` pull-down 4 um, ``sae`` driver 1.2/3 um, write path at its first sizes
        - 0.77
        - 0.39
        - 0.50
        - 1.00
        - 0.27
        - 3.28
      * - 3. wordline pull-up back to 5.2 um for its 150 ps rise
        - 0.86
        - 0.40
        - 0.49
        - 0.99
        - 0.30
        - 3.38

   The registers take 0.27 pJ, the clock driver 0.07 pJ and the write drivers under 0.01 pJ in every step. Step 3 is the design as it stands (``energy`` on commit f9a319e). Steps 1 and 2 and the variants below were run on the working tree between commits 8a8f41c and f9a319e, and no commit holds them. In step 2 the 2.6 um wordline pull-up rose in 231 ps at ``ss_1v62_m40c`` (``decoder``) against the 150 ps budget, and the larger pull-up of step 3 ends the wordline about 15 ps later, since the NAND3 pull-up now charges 6.7 um of driver gate, so the array gains 0.09 pJ. In the timer of step 3, ``sae`` takes 0.19 pJ, ``pre_b`` 0.19 pJ, ``wl_en`` 0.16 pJ, ``isolate`` 0.15 pJ, ``trip`` 0.08 pJ, ``write_go`` 0.05 pJ and ``precharge`` 0.04 pJ, and the latches and gates the rest.

   These variants were run and not kept:

   * Isolation devices of 0.5 um: 3.19 pJ, but the amplifier resolved 100 mV in 500 ps at ``ss_1v62_m40c`` (budget 500 ps), and one of 50 ``offset`` samples at ``tt_1v80_27c`` stopped its search undecided.
   * Six replica cells on ``rwl`` instead of four, as two more access devices on ``rbl`` in a copy of the extracted unit: the trip came 12 to 18 ps sooner and the total changed by 0.03 pJ, within the spread of the other steps.
   * A faster end of the wordline (NAND3 pull-up 2 um, driver pull-down 2.5 um): the array fell by 0.08 pJ and the decoder rose by 0.06 pJ, and the wordline rose 100 ps later.
   * No isolation: 3.37 pJ, with the amplifiers at 0.69 pJ.
   * An output driver of 2/1 um for 150 ps edges: 0.08 pJ more in the output stages. The driver stays at 1/0.42 um, which settles ``dout`` within 0.61 ns of the sense output at ``ss_1v62_m40c`` (``dout``) against the 0.8 ns budget. Its 10-90% edges into 10 fF take up to 219 ps at the crossing corners (``make crossings`` on commit 20716b0) against the first design's 150 ps, which the crossings still judge and record as misses.

   The row stays open: ``pattern`` at ``tt_1v80_27c`` on commit f9a319e gives 3.44 pJ, and the access at ``ss_1v62_m40c`` grew from 2.14 to 2.87 ns, inside the 4.0 ns of the second timing budget. The floor is in three places. The array's charge is the cell current times the wordline's time, about 120 ps from ``rwl`` to the trip and 175 ps from the trip to the fall of the wordline, six gate delays that a smaller load can shorten only by moving energy into the decoder and ``wl_en``. In the copies of the bench with probes, a bitline read through ``blb`` fell to 0.3 to 0.4 V and one read through ``bl`` to about 0.75 V. With ``din`` low the write driver's data device on ``bl`` is on and joins the floating drain of its 6 um enable device to ``bl``, which is the likely cause; it was not isolated by a run. The 10 fF loads take 0.26 pJ of the output stages, and each rising output 55 fJ in all. In the timer, ``sae``, ``pre_b``, ``wl_en`` and ``isolate`` are gate loads of 16 or 17 blocks that the offset, the restore and the wordline end set.

Replica bitline below ground
   In ``pattern`` at ``tt_1v80_27c`` the replica bitline ``rbl`` discharged to ground on every access, went to about -0.13 V when ``rwl`` fell, and floated there for about 0.5 ns (read 48). Nothing drives ``rbl`` between the fall of ``rwl`` and the fall of ``pre_b``, since the replica access devices are then off and the precharge waits for an amplifier. The charge that the falling ``rwl`` couples through the four replica access devices therefore stays on ``rbl``, and the n+ drains of the 16 replica cells are forward-biased by that voltage. A keeper of two series 1 um NMOS in ``edeon_timer``, gated by ``done`` and ``pre_b``, now holds ``rbl`` at ground from the trip until ``pre_b`` falls, and lets go before the precharge turns on. In ``pattern_short`` at ``tt_1v80_27c`` the time that ``rbl`` spent below -50 mV over the six accesses fell from 3.1 to 0.26 ns, and from the fall of ``rwl`` to the precharge ``rbl`` stays within 10 mV of ground. A dip to about -0.09 V for some 40 ps at the end of each discharge was there before the change (-0.10 V) and remains in the sign-off benches. A 2 um keeper did not change it. A copy of the ``energy`` bench at ``tt_1v80_27c`` with a 1 ps step and probes on ``rbl``, ``rwl``, the trip and the keeper traced it: ``rbl`` goes to -27 mV for about 60 ps exactly while ``rwl`` falls, and is back above -5 mV 70 ps later. The falling ``rwl`` couples through the gate overlap and the channel charge of the four replica access devices, and the keeper, whose gate ``done`` is still rising, takes it back. The deeper figures come from the 0.1 ns time step of ``pattern``, ``pattern_short`` and ``energy``, which shows the same edge as an overshoot. The dip is therefore coupling, not a fault of the design, and is left in. Its junction current was not simulated at ``ff_1v98_125c``. In ``pattern`` at ``tt_1v80_27c`` with the extracted column (clean-clone ``.ci/run`` of commit 3aca69f, read 48), ``rbl`` reaches -0.12 V 1.07 ns after the clock edge and stays below -20 mV until 1.20 ns, around the fall of ``rwl`` at 1.14 ns; that bench saves a point every 0.1 ns at most, so the depth and width are coarse. The bench ``rbl_junction`` holds ``rbl`` of the idle extracted unit below ground with a source and reads the current drawn through it (junctions and reverse channel current of the 16 replica access devices, and the precharge). At ``ff_1v98_125c``, where junction current is largest, ``rbl`` at -0.12 V draws 35 nA more than at ground, and 86 nA more at -0.2 V; at ``tt_1v80_27c`` 0.08 nA (``signoff sim signoff/edeon.toml rbl_junction``, this tree). Over the 0.14 ns of the dip that is about 5 aC, which moves ``rbl`` by well under 1 mV and is small beside the idle leakage of 150 nA that the same bench reads at ground, so the dip is harmless and is left in.

Output set again after a reset during a read
   At ``ss_1v62_m40c`` a reset from 0.8 to 3.0 ns after the clock edge of a read left ``dout`` holding the aborted read once ``rst_n`` rose. The wordline still rose, ``sae`` fired while ``rst_n`` was low, and ``sae`` fell only when ``rbl`` had been restored. The low amplifier output then takes about 1 ns to come back through its minimum reset devices, so the level-sensitive output latch was set again when ``rst_n`` rose. At ``tt_1v80_27c`` a reset from 1.4 to 2.0 ns did the same after a completed read. Three changes end it:

   1. ``edeon_timer`` has an abort latch, set by reset and held until ``rbl`` is restored. It takes ``sae`` down at once and keeps it down, so the amplifiers cannot fire again on a half-precharged column once reset ends. It also lets the precharge start once ``rwl`` is down, as on a write. ``rst_n`` enters the first gate of the ``wl_en`` chain.
   2. ``edeon_dout`` has an arming latch. Reset disarms it, and only the next rise of ``sae`` arms it again, so a sense output still low from an aborted read cannot set the output latch. The arming latch is static between resets, and only two minimum gates on ``sae`` switch on a read.
   3. The reset pull-up of the output latch is 1.26 um instead of 0.42 um. With a 0.6 ns reset at ``ss_1v62_m40c`` the latch was still half cleared when ``rst_n`` rose.

   The own row ``reset_read`` aborts three reads of word 3 (0xFFFF) with resets from 0.8 to 3.0 ns, 1.4 to 2.0 ns and 0.2 to 1.0 ns after the edge. It counts outputs set after each reset, and wrong bits on later reads of word 3 and of word 0 (0x0000), which the reset address selects. Before the change the bench gave 32 bits at ``ss_1v62_m40c`` and 16 at ``tt_1v80_27c``, and after it 0 at every corner. The set pfet of the output latch now stands in series with the arming pfet, which slowed the set at ``ss_1v62_m40c`` from 233 to 282 ps (``dout``). ``pattern_short`` at ``tt_1v80_27c`` gave 4.67 pJ a read against 4.61 pJ and an access of 1.42 ns against 1.38 ns.

Timer locked at power-up
   At the crossing ``ff_1v98_m40c``, ``pattern_short`` started with ``pre_b`` and ``sae`` high, ``rbl`` at 0.56 V and both bitlines of column 15 near 0.6 V, and no wordline rose at the first write (8 wrong bits). ``rbl`` low kept ``trip`` high, which set the trip latch and held ``sae``, and the precharge waited for an amplifier output that could not fall with both bitlines near 0.6 V at -40 C. ``rst_n`` reached neither ``trip`` nor the precharge wait, so reset could not break the loop. The abort latch of the previous note ends the access on reset and lets the precharge restore ``rbl`` once ``rwl`` is down. With it, ``pattern_short`` at ``ff_1v98_m40c`` (``crossings/edeon_crossings.toml``) gave 0 wrong bits and 0.98 ns access.

Precharge released by amplifier 0 alone
   ``pre_b`` falls once amplifier 0, at the far end of ``sae``, has resolved. The block bench ``sense_race`` checks that the other 15 amplifiers resolve first. It drives ``edeon_timer`` with 16 ``edeon_io`` and 17 precharge blocks. Amplifier 0 gets the smallest split seen at ``sae`` (838 mV) plus a 3 sigma offset of 32 mV, and the others get the split minus it. ``rwl`` falls with ``rbl``, so amplifier 0 alone holds the precharge back. At ``fs_1v62_125c``, the slowest corner, amplifier 0 resolved 173 ps after ``sae`` and the others 164 ps after it, since amplifier 0 also drives the timer's gates, and the precharge began 478 ps after the last of them. The own row ``sense_before_precharge`` holds this margin above 0 at every corner, so the circuit was left as it is.

Standby current over the stretch limit
   ``standby`` at ``ff_1v98_125c`` gave 29.1 uA against the 10 uA stretch limit. A copy of the bench with separate supplies for each block gave 13.3 uA in the decoder, 8.6 uA in the column periphery, 6.9 uA in the timer, 0.12 uA in the 272 cells and 0.06 uA in the registers. The off pfets of the 17 wordline drivers (4.5 um each) and the wide timer drivers leak most. Longer channels in those drivers are the next step; the row is a stretch row and gates nothing. The sizing of the second design of the read path took it to 23.2 uA (``standby`` at ``ff_1v98_125c`` on commit f9a319e): 13.5 uA in the decoder, 5.6 uA in the timer, 3.9 uA in the output latches and drivers, and under 0.3 uA in the rest. The 17 wordline pull-ups of 5.2 um, which the 150 ps wordline rise needs, now leak most; a longer channel there slows the rise, so they were left as they are.

Column periphery
----------------

Write driver too slow
   The first driver went from ``we_en`` through an inverter and a NOR2 to a 2.5 um pull-down and took 179 ps at ``tt_1v80_27c`` (``write``). ``we_en`` now drives a shared series NMOS directly, one stage from ``we_en`` to the bitline.

Write driver slow at slow and hot
   At the crossing ``ss_1v62_125c``, where the nfets are slowest at 1.62 V, ``write`` took 153.5 ps from ``we_en`` to the bitline at 10% of vdd, against 150 ps (30% of the bench's 0.5 ns pulse), since the discharge runs through two 4 um nfets in series. Wider data devices gave no gain (150.3 ps at 6 um), because their drain capacitance sits on the bitline. A 6 um enable device alone gave 140.5 ps, but its extra gate on ``we_en`` delayed the write in the macro, and the write flip of ``pattern_short`` at ``fs_1v62_125c`` rose from 0.357 to 0.374. The enable device is now 6 um and the ``we_en`` driver in ``edeon_timer`` 6/15 um instead of 4/10 um, which gave 138.9 ps at ``ss_1v62_125c`` and a write flip of 0.363 at ``fs_1v62_125c`` (``pattern_short``, column 15 extracted).

Offset search returned 226 mV
   A control vector named ``low`` was shadowed by a net of the same name in each run's plot (``offset``). The search vectors are now named ``search_*``, the decision is kept in a ``set`` variable, and ``destroy all`` follows each run.

Offset of 28 mV with no mismatch
   The sense inputs of ``edeon_dout`` sat at the top of their NAND stacks, so the two amplifier outputs carried about 1 fF of different load depending on the stored bit. The sense inputs now sit at the bottom of both stacks, which gave -0.1 mV.

Offset sigma of 22 mV
   Latch NMOS of 0.84/0.15 have about 24 mV of threshold sigma each, and their offset reaches the input at 0.6 to 0.8. Raising them to 3/0.3, with the tail widened to 3 um to win the speed back, gave 8.5 mV over 50 samples. The first read-energy attempt later brought them to 1.5/0.3 with a 2 um tail, at 11.0 mV.

Slow output clear after the stack change
   With the sense inputs at the bottom, the inner stack nodes charge too, and the clear delay at ``ss_1v62_m40c`` reached 431 ps (``dout``). Both sense-input PMOS are now 0.84 um, which gave 240 ps. The price is about 3.6 mV of hysteresis, since the latch can flip before the decision is complete when the stored bit differs.

Decoder and input registers
---------------------------

Slow wordline
   The first driver (3.0 um PMOS, 1.5 um NMOS, NAND3 nfets of 1.26 um) rose in 190 ps at ``ss_1v62_m40c`` into about 34 access gates and wire (``decoder``). The driver is now 4.5/2.0 um and the NAND3 nfets 1.68 um, which gave 134 ps.

Wordline slower at the drawn pitch
   The drawn cell is 5.53 um wide, so a full row of 17 cells is 94 um, and the estimated wordline load rose from 7.7 to 9.4 fF. ``decoder`` at ``ss_1v62_m40c`` then gave a wordline rise of 145.5 ps against the 150 ps budget, and the crossing ``sf_1v62_m40c`` had already given 141.8 ps at the old load. The driver pfet is now 5.2 um instead of 4.5 um, which gave 130 ps at ``ss_1v62_m40c`` and 132 ps at ``sf_1v62_m40c``.

Kit path not expanded in Yosys
   A ``.ys`` script does not expand ``$PDK_ROOT``, so ``read_liberty`` failed. The synthesis script is Tcl (``yosys -c``) and reads ``$::env(PDK_ROOT)``.

Isolation cell in ordinary logic
   ABC mapped ``rst_n & ~done`` onto ``lpflow_isobufsrc_1``, a cell of the low-power flow. Synthesis now excludes ``*lpflow*``, which gives ``nor2b_1``.

Clock gate delays the data registers
   The ``dlclkp_1`` that drives the 16 ``din`` registers delays their clock by about 0.28 ns at ``tt_1v80_27c`` and 0.48 ns at ``ss_1v62_m40c`` against the other registers (``front``). Before a clock tree is built, the ``din`` hold at the macro pins is therefore longer than the 0.3 ns of the interface. The write path itself has 0.7 ns to spare. The flow's hold repair closed it (note below).

``edeon_front`` through the stock OpenROAD flow
   The stock clock tree synthesis treated the clock gate as a separate sink, built a tree on ``clk`` for the six ungated registers, and added three delay buffers to balance them against the gated ``din`` registers. The clock then reached the registers 1.3 ns after the pin at ``ss_n40C_1v60``, more than the whole 1.1 ns budget from ``clk`` to ``acc_q`` and ``addr_q``, and an output buffer added 0.28 ns more. The pin's driver now drives ``clk`` directly (``set_cts_config -skip_nets`` in ``flow/edeon_front_pre_cts.tcl``; the ``-delay_buffer_derate`` option of ``clock_tree_synthesis`` has no effect in this OpenROAD). Only the inputs are buffered, and the clock gate, which drives its 16 registers itself, is sized from ``dlclkp_1`` to ``dlclkp_4``. The worst setup slack at slow is now 0.092 ns, on ``addr_q[0]``.

Removal of ``rst_n`` at the ``din`` registers
   With ``rst_n`` allowed to rise 0.3 ns after the edge, it reached the ``din`` registers, which the gate clocks about 0.5 ns late at ss, 0.45 ns inside their removal time. The kit's ``dfrtp`` needs 0.7 to 0.9 ns of removal at ss, but its recovery time is negative (about -0.55 ns), so the window that ``rst_n`` must avoid is only about 0.3 ns wide. The resizer's hold repair pads no removal path: it inserted no buffer, even when it was allowed to break setup. ``flow/edeon_front_post_cts.tcl`` now drives the 16 ``din`` resets from a ``buf_8`` of their own behind a ``clkdlybuf4s25_1``. Removal slack at slow went from -0.45 to +0.09 ns, and recovery kept +0.22 ns.

``din`` hold closed by the flow
   The input delays count from the ``clk`` pin, so the clock gate's delay on the ``din`` registers appears as a hold miss, and the flow's hold repair pads the inputs (22 ``clkdlybuf4s15_1``). With the 0.3 ns minimum input delay, the ``din`` hold slack is 0.060 ns at slow and 0.211 ns at fast, both with a 5% derate on the routed design (``flow`` bench). In ``pattern_short`` the routed front adds about 0.13 pJ a read at ``tt_1v80_27c`` (4.75 to 4.88 pJ) and 8 ps of access time.

Model and logic
---------------

Model reads the macro early
   The first fit of the timing model at ``tt_1v80_27c`` (``model`` bench, commit 4a4637b) gave a 16x16 access of 1.242 ns against 1.341 ns for the transistor read of the macro, 7.4% early against the 10% limit. A 16x16 path typed out like the 4x4 and 8x8 paths took 1.329 ns, so the paths stand for the macro within 12 ps, and the rest lay in two equations. The decoder part ran to the driver's output, so it carried the wordline's load, which follows the columns, not the address bits: 0.576, 0.630 and 0.733 ns at 4x4, 8x8 and 16x16, against 0.684 ns from the equation. The path has no wire resistance, so the wordline part was 0. The wordline part now runs from the driver's input and takes the column term, which gave 1.252 ns, 6.6% early (commit 52b5559). The rest is the load of ``wl_en`` and the predecoded lines, which follow the rows, and the ``sae`` load in the constant sense part (0.090, 0.103 and 0.128 ns at the three sizes, against 0.097 ns).

Model early at 16x16 after the second design
   The second design's smaller output driver and lighter ``sae`` driver made the model read the 16x16 macro 9.95% early at ``tt_1v80_27c`` (1.671 against 1.856 ns, ``model`` bench on commit f9a319e), at the edge of the 10% limit. The decoder part was an equation in address bits, and the sense and output parts were constants, while their loads (``wl_en`` along the rows, ``sae`` across the columns) double with each size. The replica part, timed from the data wordline, had a negative row slope at ``ff_1v98_125c`` and ``sf_1v62_125c``. Each part is now an intrinsic delay plus a slope times the one load that it drives, with the replica part timed from ``rwl``, and the model reads the macro 0.71% late and the 16x16 path 1.1 to 1.5% late at every corner (commit 0985d5e).

Model late at 64x64
   The first ``make model-large`` run (commit 0e4d8d2) read the 64x64 path 14.2% late at ``tt_1v80_27c`` and 10.4% late at ``ss_1v62_m40c``, and the 32x32 path 4 to 6% late. The output part, from ``sae`` at 50% to the last ``dout``, grows by about the same step at each doubling of the columns, not at each added column, and the linear equation fitted on 4 and 8 columns overshoots it by 337 ps at 64 columns at ``tt_1v80_27c``. The decode and the restore bend the same way. In copies of the paths with the outputs of amplifier 0 saved, the time from ``trip`` to the amplifier's decision grows by 12.8, 10.5, 9.0 and 7.6 ps a column from 4 to 64 columns, since the amplifier decides earlier in the slower ``sae`` edge, so ending the sense part at the decision would not straighten the equation. No equation was changed after the run, so the larger sizes stay a held-out check, and the model is given as a pessimistic estimate above 16x16 (``doc/model.rst``, "Limits of the fit").

Model outputs known before any reset
   The first core model set ``dout`` and ``done`` to 0 in an ``initial`` block, so the reset test could not see a reset that failed to clear them, and the transistor latch can sit anywhere after the operating point. The model now leaves ``dout``, ``done`` and every word unknown until the first reset, and an unknown ``rst_n`` makes ``dout`` and ``done`` unknown instead of clearing them. The reset test (``logic.unknown_outputs``) counts 192 unknown bits when the model keeps ``dout`` through reset, and 12 when ``done`` is kept.

Release of done on a read
   The first model released ``done`` on a read at the later of the access and cycle times, not at the replica trip plus the restore term, so a fit with a restore term shorter than sense plus output would have held ``done`` too long. Each access now releases ``done`` at the trip plus the restore term, in a thread of its own beside the output.

Icarus 12 and join_none
   ``fork`` with ``join_none`` inside an automatic task stops vvp 12.0 at an assertion (``of_JOIN_DETACH``), and 12.0 refuses ``return`` in a task. Icarus 13.0 runs both. The logic bench starts its per-cycle checks and reset pulses from static processes woken by events, and the model's access task uses nested conditions, so both versions give the same counts.

$isunknown in Icarus
   Icarus 12.0 and 13.0 return 1 from ``$isunknown`` on a concatenation of known values, such as ``{write, address}``, and a negated ``$isunknown`` came out 0 inside an automatic task. The model tests for unknown bits with a reduction XOR (``^value === 1'bx``), and the benches test bit by bit.

No reset inside the wordline pulse
   The logic bench resets a write at 0.5, 1.5, 2.2, 3.0, 4.0 and 6.0 ns after its edge, and its random resets fall on 0.1 ns steps. The model opens the wordline at 2.1 ns and trips at 2.2 ns with its default parameters, and at 2.2 ns the trip ran before the reset, so no write was ever cut inside the pulse and no word was left with unknown bits. A copy of the byte-write model that left the whole word unknown when a reset cut a masked write, instead of its enabled bytes only, passed the bench with 0 failures. Each masked write is now also reset at 2.15 ns, inside the pulse, and the same copy fails 4 checks.

Benches
-------

Macro decks out of memory
   Each ngspice run of a macro deck (``pattern``, ``reset_read``, the model's 16x16 read) takes about 2.8 GB, mostly the kit's models. With ``signoff run`` on all 8 cores, eight such runs used 22 of the machine's 24 GB, and a ninth started beside CI was killed by the kernel's out-of-memory killer (ngspice exit code -9). ``make signoff`` now gives each run as many jobs as the memory holds at 3.5 GB a job, and no more than the cores: 6 here.

Supply lost between sweeps
   In ``rsnm``, a vector made in the ``op`` plot could not be read once a ``dc`` plot was current, so the second sweep failed. The supply is now copied into ``set`` variables before the sweeps.

Measure at a measured time
   In ``unit_split``, ``.meas ... at=`` with a measured value voided the run with an undefined parameter. The split is now taken with ``find ... when v(rbl)='vdd/2' fall=1``.

Start-up file of the model bench replaced
   A ``.spiceinit`` written into each run folder of the ``model`` bench, to hold ngspice to one thread, took the place of the start-up file that signoff names through ``SPICE_USERINIT_DIR``, since ngspice reads the one in its working folder first. The runs lost the kit's ``ngbehavior=hsa`` and ``ng_nomodcheck`` with it. Reading a netlist then grew with about the square of its devices (200 bitcells in 25 s against 2.2 s), the macro read took 464 s instead of about 110 s, and CI took 39 minutes. At ``ss_1v62_m40c`` the larger paths moved by about 5 ps. The bench writes no start-up file of its own again, and signoff's file already sets one thread.

Changed file named without its first letter
   The run records of ``make crossings`` and ``make mismatch`` on commit 20716b0 named a local change to ``README.md`` as ``EADME.md``. ``scripts/sim_runs.py`` stripped the whole output of ``git status --porcelain``, which took the leading blank of the first line's two-letter code, and then cut three characters from every line. Only the trailing newline is stripped now, a test gives it such a line, and both pages were written again from their records with the name set right.

Offset search undecided at fs
   In a 30-sample run of ``offset`` at ``fs_1v62_125c``, three samples stopped their search with no decision once the bracket was 0.4 to 0.8 mV wide, because the latch regenerates too slowly to resolve so small an input within the 1 ns after ``sae``. A sample then printed no figure and the run failed. An undecided step now ends the search successfully at that split once the bracket is 2 mV wide or less, since the split then sits within the latch's balance window, and still fails at an earlier step. The stand-ins ``balanced`` and ``balanced_early`` of ``tests/test_offset_search.py`` hold both cases.

Amplifier slow at slow and hot
   In ``make crossings`` on commit 20716b0 the ``sense`` bench resolved 100 mV in 511.5 ps at ``ss_1v62_125c``, against the 500 ps budget that the second design holds at ``ss_1v62_m40c`` (420.6 ps there). The tail was cut from 1.5 to 0.84 um and the input pair to 1/0.7 um for the read energy, and at 125 C the slow NMOS is slower still. The bench's ``sae`` stand-in carries 7 fF for each of the 14 other amplifiers, against about 4.5 fF for the present tail and reset gates, so its ``sae`` edge is slower than the macro's. The miss is recorded and not mended: a wider tail costs read energy, and in the macro at that corner the split at the cut was 693 mV and the read took 2.84 ns (``pattern_short``).

Offset search undecided at slow corners
   After the amplifier was cut to the offset's area, the 30-sample ``offset`` runs of ``make mismatch`` on commit f9a319e printed no figure for any sample at ``ss_1v62_m40c`` and ``fs_1v62_125c``: every search stopped at its first step, a split of 0, with neither output down. At ``ss_1v62_m40c`` the bench's ``sae`` takes about 0.8 ns to rise into its 112 fF stand-in load, and with 10 mV on the inputs the smaller latch fell about 0.75 ns after ``sae`` crossed vdd/2, at 2.2 ns, past the end of the 2 ns step. Each step now runs to 3 ns. With no mismatch the search then ends at -0.5 mV at ``ss_1v62_m40c`` and -1.3 mV at ``fs_1v62_125c``. In the macro the split at the cut is at least 646 mV (``pattern``), so the slow regeneration near zero input costs no access time.


Standby bench not rebuilt with the core
   The clean-clone CI run on commit 5eee9b7 failed its check of the generated views: ``benches/standby.sp``, which types out ``edeon_core``, differed from the one built from source, since the core had gained the reset driver of the output latches and the Makefile rebuilt that deck only when ``scripts/make_benches.py`` or ``scripts/pattern_plan.py`` changed. A working tree with an older build had compared it equal. The Makefile now rebuilds it when ``cells/edeon_core.spice`` changes, as it already did for ``benches/energy.sp``, and the committed deck was built again.

Byte write
----------

Read energy after the byte mask
   The byte mask adds a second write enable and gates ``write_go`` with ``we_b``, so that ``write_go`` stays low on reads. You can compare the ``energy`` bench at ``tt_1v80_27c`` before the mask (commit d8eb8da, built from a clean checkout with ``make all``) and with it (commit 1e4b1f0). Both runs went through ``signoff sim signoff/edeon.toml energy --corner tt_1v80_27c`` with column 15 extracted.

   .. list-table:: Energy a read at ``tt_1v80_27c`` by block (pJ)
      :header-rows: 1

      * - Commit
        - Array
        - Amplifiers
        - Output
        - Timer
        - Decoder
        - Registers
        - Clock
        - Write
        - Total
      * - d8eb8da, before the mask
        - 0.863
        - 0.405
        - 0.487
        - 0.988
        - 0.297
        - 0.270
        - 0.069
        - 0.003
        - 3.382
      * - 1e4b1f0, with the mask
        - 0.862
        - 0.400
        - 0.485
        - 0.955
        - 0.296
        - 0.268
        - 0.069
        - 0.005
        - 3.341

   The mask registers sit behind the write clock gate with ``din``, so the registers take no more on a read (0.268 against 0.270 pJ). In the timer's split by net, ``write_go`` fell from 0.046 pJ to under 0.001 pJ and the enable's inner net (``we_en_b``, now ``we_en0_b`` and ``we_en1_b``) from 0.009 to 0.001 pJ. The other nets moved by 0.004 pJ or less: ``sae`` 0.191, ``pre_b`` 0.190, ``wl_en`` 0.165, ``isolate`` 0.151 and ``trip`` 0.077 pJ with the mask.

   Each enable drives eight write drivers and 4.4 fF of wire, about 85 fF in all, half the load of the single enable before it, so its NAND2 (1/1 um) and driver (3/7.5 um) are half the earlier stage. In a block test outside CI (the enable stage into eight ``edeon_write_driver`` blocks, fed through a kit buffer) the enable rose 13 ps later than the earlier stage into 16 drivers at both ``fs_1v62_125c`` and ``ss_1v62_m40c``, with 10 to 90% edges of 183 and 217 ps against 179 and 216 ps. In ``byte_write`` at the five corners (commit 1e4b1f0), each enable rose at least 195 ps after ``pre_b`` and at least 105 ps ahead of the wordline (both at ``ff_1v98_125c``), the masked enable stayed below 10 mV, and neither enable rose above 20 mV on a read, including the two reads that follow a write while ``we_b`` rises into the 3 um pfet that it drives in the ``write_go`` stack.

   The write path's devices have not changed since commit 1586e79. ``pattern_short`` on 1586e79 gave 0 wrong bits at ``tt_1v80_27c`` and ``fs_1v62_125c``, with an access of 1.93 and 2.44 ns, a split of 917 and 651 mV, a write flip of 0.309 and 0.365, and no overlap. ``pattern`` at ``fs_1v62_125c`` on commit fcc0677 gave 0 wrong bits, an access of 2.46 ns, a split of 654 mV, a kick of 99 mV, a swing of 1310 mV, a write flip of 0.37, no overlap and 2.90 pJ a read, in 16 minutes 43 seconds. At ``ss_1v62_m40c``, ``reset_read`` on commit 1e4b1f0 gave 0 errors and ``sense_race`` on commit fcc0677 a margin of 865 ps from the last amplifier to the precharge.

Byte write bench too long
   The first ``byte_write`` sequence wrote each byte of both words alone in both polarities, in 16 cycles. It took 10 minutes 45 seconds at ``tt_1v80_27c`` and 8 minutes 19 seconds at ``ss_1v62_m40c`` (on the working tree after commit 1586e79, which no commit holds), twice the time planned for it. With its step capped at 0.1 ns, a macro deck takes about 130 points in every 10 ns cycle whatever it does, so its time follows the simulated time, not the activity. The sequence now has 10 cycles. Each word gets one write under each mask, and each byte is written 0 in one word and 1 in the other under each of its masks. Every write flips each cell that it enables, and the masked byte's ``din`` is the inverse of what it holds.

   A first 10-cycle sequence ran both single-byte pairs as mask 01 then mask 10. A write that also reached the masked byte was then written over by the second write of the pair before the read, so a mask 01 that wrote both bytes read back right (``tests/test_byte_write.py``, on a model memory). The pairs now run in both orders, so a leak of either mask is read.

   ``byte_write`` on commit 1e4b1f0, each corner with ``signoff sim signoff/edeon.toml byte_write --corner``, two runs side by side on the shared machine:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Wrong bits
        - Access (ns)
        - Write flip
        - Overlap (ps)
        - Time points
        - Run time
      * - ``tt_1v80_27c``
        - 0
        - 2.00
        - 0.32
        - 0
        - 1,681
        - 5 min 27 s
      * - ``ss_1v62_m40c``
        - 0
        - 2.95
        - 0.28
        - 0
        - 1,591
        - 5 min 15 s
      * - ``ff_1v98_125c``
        - 0
        - 1.58
        - 0.34
        - 0
        - 1,695
        - 3 min 49 s
      * - ``sf_1v62_125c``
        - 0
        - 2.42
        - 0.27
        - 0
        - 1,573
        - 4 min 50 s
      * - ``fs_1v62_125c``
        - 0
        - 2.51
        - 0.38
        - 0
        - 1,575
        - 3 min 40 s

   The access is the slowest of the four reads and the write flip that of the column 15 cell over the writes that enable its byte. At ``ss_1v62_m40c`` the access is 0.08 ns longer than that of ``pattern`` (2.87 ns on commit f9a319e). The slowest read is the first after reset, which takes every output of word 5 from 0 to 1. Bits 1 to 15 settled at 2.87 ns against 2.76 ns for the same change in the third read, likely because this read's ``sae`` must first arm the output latches, and bit 0, at the far end of ``sae``, settled last in every read, 65 to 87 ps after the others. The first read of ``pattern`` (word 0, 0xAAAA) leaves bit 0 low, so ``pattern`` does not time this case. The arming was not isolated by a run.

   The planted fault ``core_write_enables_crossed`` puts bits 0 to 7 on ``we_en1`` and bits 8 to 15 on ``we_en0``. In a copy of commit 1e4b1f0 with its patch applied, ``byte_write`` at ``tt_1v80_27c`` read 16 wrong bits, one byte in each of the two reads that follow single-byte writes, as the sequence's test on a model memory predicts.

Fault run one corner after another
   The clean-clone run of ``.ci/run`` on commit 3bb9906 finished its specification check in 25.5 minutes (started 1.5 minutes in), with every row but ``read_energy`` met, but its fault check ran for more than 8 minutes and was stopped at 35 minutes, past the 30 minutes allowed. The planted fault ``core_write_enables_crossed`` then failed the row ``byte_write``, which holds at every corner, and signoff simulates a fault's row one corner after another: 4 minutes at ``tt_1v80_27c``, where it read 16 wrong bits, then ``ss_1v62_m40c``, ``ff_1v98_125c`` and the rest. In that run ``signoff`` started the benches in the order of the rows that read them, and did not start ``pattern_short`` or ``energy``, as no row reads them.

   The fault was then given a row of its own, the same figure at ``sf_1v62_125c`` alone, the byte write rows came first among the own rows, and ``make check`` ran the tests beside the sign-off. The clean-clone run on commit 6c9f02c was green, and the fault was caught in 246 s, but the run took 33 minutes 9 seconds: its specification check took 28.3 minutes, as the runs of six jobs added up to about 170 minutes of one core, and the ``pattern`` runs alone to 105. Each macro run took 2.7 to 3.1 GiB, so the sign-off now runs seven jobs (3.2 GiB a job on 24 GB), the fault's row ``byte_write_one_corner`` is at ``ff_1v98_125c``, where the bench runs fastest, and ``reset_read`` follows the byte write rows, so that both benches' longer runs start beside the ``pattern`` runs. The clean-clone run on commit 0d41ac8 then took 26 minutes 54 seconds: 22.9 minutes of specification check, with seven macro runs of 2.7 GiB each at once, and 3.1 minutes of fault check, in which the crossed enables gave 16 wrong bits at ``ff_1v98_125c``.

Read energy trims
-----------------

Energy trims of the read path
   A reading of the netlists after the second design found four trims worth about 0.27 pJ a read (README, read energy). The three in the column, the amplifier and the decoder were taken here; the fourth, ``write_go`` held low on reads, lies in the timer's write path and comes with byte write. Each trim was measured with the ``energy`` bench at ``tt_1v80_27c`` (``signoff sim signoff/edeon.toml energy --corner tt_1v80_27c``, column 15 and the replica column extracted) on the commit before and the commit after it, and checked on the row that it puts at risk. Commit d8eb8da has the circuits of f9a319e, and its ``energy`` run gave 3.38 pJ again. All three are kept, and the ``energy`` bench went from 3.382 to 3.310 pJ. ``pattern`` at ``tt_1v80_27c`` on commit 0e6f320, which holds all three, gives 3.34 pJ a read (3.336 pJ) against 3.44 pJ on f9a319e, so the row stays open (last paragraph).

   The bench saves a point every 0.1 ns at most, and at that step its split moves by up to 0.04 pJ between circuits that differ in one block: the replica-driver trim raised the output stages, the registers and the clock, which it does not reach, by 0.026, 0.005 and 0.004 pJ. Each ``energy`` deck of the tables below was therefore also run as a copy with a 20 ps step (``.tran 0.02n``), in which every block that a trim does not touch stays within 0.002 pJ. The copies give 3.412 pJ for d8eb8da and 3.225 pJ for 1c10cc3, whose circuits 0e6f320 holds, 0.187 pJ saved against the 0.22 pJ expected of these three trims. Figures are in pJ a read; the timer's nets are charge through the pull-ups that drive each net, times vdd.

   1. Precharge (commit bfc8179, after d8eb8da). Charge devices of 0.42 um instead of 0.84 um and no equaliser in ``edeon_precharge``; the replica column on a precharge cell of its own, ``edeon_replica_precharge``, with one 0.42 um device on ``rbl`` and none on ``rblb``, which nothing reads; the ``pre_b`` driver of ``edeon_timer`` halved to 0.75/2 um and the NOR pull-ups before it to 0.5 um, since ``pre_b`` now carries 13.9 um of gate instead of 35.7 um.

      .. list-table:: Precharge trim at ``tt_1v80_27c`` (pJ)
         :header-rows: 1

         * - Block or net
           - d8eb8da
           - bfc8179
           - Change
           - d8eb8da, 20 ps
           - bfc8179, 20 ps
           - Change, 20 ps
         * - array
           - 0.863
           - 0.863
           - +0.001
           - 0.871
           - 0.851
           - -0.020
         * - timer
           - 0.988
           - 0.894
           - -0.095
           - 0.987
           - 0.879
           - -0.108
         * - output stages
           - 0.487
           - 0.488
           - +0.001
           - 0.493
           - 0.493
           - 0.000
         * - amplifiers
           - 0.405
           - 0.401
           - -0.003
           - 0.408
           - 0.405
           - -0.003
         * - decoder
           - 0.297
           - 0.307
           - +0.011
           - 0.314
           - 0.314
           - 0.000
         * - registers
           - 0.270
           - 0.265
           - -0.006
           - 0.267
           - 0.265
           - -0.002
         * - clock
           - 0.069
           - 0.069
           - 0.000
           - 0.071
           - 0.071
           - 0.000
         * - write drivers
           - 0.003
           - 0.002
           - -0.001
           - 0.001
           - 0.001
           - 0.000
         * - **read**
           - **3.382**
           - **3.290**
           - **-0.091**
           - **3.412**
           - **3.279**
           - **-0.133**
         * - timer: ``sae``
           - 0.192
           - 0.191
           - -0.001
           - 0.190
           - 0.191
           - +0.001
         * - timer: ``pre_b``
           - 0.190
           - 0.110
           - -0.080
           - 0.190
           - 0.098
           - -0.092
         * - timer: ``wl_en``
           - 0.164
           - 0.169
           - +0.005
           - 0.163
           - 0.163
           - 0.000
         * - timer: ``isolate``
           - 0.151
           - 0.149
           - -0.002
           - 0.150
           - 0.149
           - -0.001
         * - timer: ``trip``
           - 0.081
           - 0.079
           - -0.002
           - 0.075
           - 0.077
           - +0.002
         * - timer: ``write_go``
           - 0.046
           - 0.048
           - +0.002
           - 0.041
           - 0.041
           - 0.000
         * - timer: ``precharge``
           - 0.043
           - 0.023
           - -0.020
           - 0.035
           - 0.019
           - -0.016
         * - timer: latches and gates
           - 0.121
           - 0.124
           - +0.003
           - 0.143
           - 0.142
           - -0.001

      The saving is the gate on ``pre_b`` and the driver before it. The array saves 0.020 pJ at the 20 ps step and nothing at 0.1 ns, since a read's bitline charge is the cell current times the wordline's time, and a lighter bitline mostly swings further. The restore is the row at risk. The ``precharge`` bench at ``ss_1v62_m40c`` took 1.84 ns to bring ``bl`` back within 10 mV of vdd after a write from 0 V, against 0.785 ns before and the 2 ns allowed, so the trim is kept with 8% to spare. Without the equaliser the write no longer disturbs ``blb`` (its lowest is 1.619 V at 1.62 V), so the bench's crossing of vdd - 10 mV on ``blb`` found nothing and voided the figure. The bench now takes the last crossing of the lower of the two bitlines, which gives 0.785 ns on d8eb8da as before; the rest of its ``pre_b`` row is now 15 data precharges and the replica precharge.

      ``layout/edeon_unit.py`` draws the new precharge from its size table. Each charge device of the data column is its own diffusion island, with one supply contact, mirrored about the column's centre with no equaliser between them, and the replica column's cell draws only the island on ``rbl``; the met2 line of ``rblb`` ends at the top row's contact. The unit is 14.06 by 26.88 um (377.9 um2, from 383.8 um2), DRC is clean in KLayout and Magic, LVS matches 195 devices and 23 ports, and the extracted wiring is 90.7 fF, with 4.2 to 4.3 fF on each bitline as before. ``signoff run signoff/edeon_unit.toml`` ends SIGNOFF PASS: ``unit_split`` gives 175 to 220 mV over the five corners (187 to 235 mV before; ``rbl`` carries less drain and trips 1.5 to 2 ps sooner), and LVS still catches the planted missing bitline contact.

   2. Isolation (commit fba6407, after bfc8179). The two isolation PMOS of each amplifier are 0.64 um instead of 0.84 um. The ``sense`` and ``offset`` benches follow the cells in their stand-ins: 34 fF instead of 45 fF of ``isolate`` load for the other amplifiers, and the column stand-in's precharge devices of trim 1.

      .. list-table:: Isolation trim at ``tt_1v80_27c`` (pJ)
         :header-rows: 1

         * - Block or net
           - bfc8179
           - fba6407
           - Change
           - bfc8179, 20 ps
           - fba6407, 20 ps
           - Change, 20 ps
         * - array
           - 0.863
           - 0.857
           - -0.006
           - 0.851
           - 0.844
           - -0.007
         * - timer
           - 0.894
           - 0.869
           - -0.025
           - 0.879
           - 0.856
           - -0.023
         * - output stages
           - 0.488
           - 0.493
           - +0.005
           - 0.493
           - 0.491
           - -0.002
         * - amplifiers
           - 0.401
           - 0.399
           - -0.002
           - 0.405
           - 0.400
           - -0.005
         * - decoder
           - 0.307
           - 0.308
           - 0.000
           - 0.314
           - 0.314
           - 0.000
         * - registers
           - 0.265
           - 0.266
           - +0.001
           - 0.265
           - 0.266
           - +0.001
         * - clock
           - 0.069
           - 0.071
           - +0.002
           - 0.071
           - 0.071
           - 0.000
         * - write drivers
           - 0.002
           - 0.003
           - +0.001
           - 0.001
           - 0.001
           - 0.000
         * - **read**
           - **3.290**
           - **3.266**
           - **-0.024**
           - **3.279**
           - **3.244**
           - **-0.035**
         * - timer: ``sae``
           - 0.191
           - 0.191
           - 0.000
           - 0.191
           - 0.191
           - 0.000
         * - timer: ``pre_b``
           - 0.110
           - 0.110
           - 0.000
           - 0.098
           - 0.099
           - +0.001
         * - timer: ``wl_en``
           - 0.169
           - 0.169
           - 0.000
           - 0.163
           - 0.163
           - 0.000
         * - timer: ``isolate``
           - 0.149
           - 0.125
           - -0.025
           - 0.149
           - 0.124
           - -0.025
         * - timer: ``trip``
           - 0.079
           - 0.079
           - 0.000
           - 0.077
           - 0.077
           - 0.000
         * - timer: ``write_go``
           - 0.048
           - 0.048
           - 0.000
           - 0.041
           - 0.041
           - 0.000
         * - timer: ``precharge``
           - 0.023
           - 0.023
           - 0.000
           - 0.019
           - 0.019
           - 0.000
         * - timer: latches and gates
           - 0.124
           - 0.124
           - 0.000
           - 0.142
           - 0.143
           - +0.001

      The saving is mostly the 6.4 um of gate taken off ``isolate``, about half the 0.06 pJ expected. In the ``sense`` bench at ``ss_1v62_m40c`` the amplifier resolved 100 mV in 454.9 ps against 420.6 ps before and the 500 ps budget. ``offset`` with 50 samples at ``tt_1v80_27c`` gave a sigma of 9.00 mV against 9.35 mV before, and every sample decided at each of its ten steps, so the trim is kept. At the crossing corner ``ss_1v62_125c``, outside CI, the amplifier took 559.2 ps against 511.5 ps, so that recorded miss of the 500 ps budget grows by 48 ps (note "Amplifier slow at slow and hot"). ``isolate`` rises sooner on its lighter load, and the lighter ``rbl`` of trim 1 trips sooner, so the split at the cut is smaller after the trims (``pattern_short`` below: 829 against 935 mV at ``tt_1v80_27c``, 619 against 645 mV at ``fs_1v62_125c``).

   3. Replica wordline driver (commit 1c10cc3, after fba6407; dropped by 4fc01fe and taken again by 0e6f320, which hold the circuits of fba6407 and of 1c10cc3). ``rwl`` now has a cell of its own, ``edeon_replica_driver``: the wordline driver's NAND3 and driver, with both select inputs tied to vdd, the driver at half size (0.75/2.6 um) and the NAND3's pull-ups at half size. At half size throughout, the stack of three 0.42 um nfets pulled ``select_b`` down 23 ps later, and in the ``decoder`` bench at ``ss_1v62_m40c`` ``rwl`` crossed vdd/2 39 ps after the data wordline instead of 27 ps ahead of it, which fails the check. The stack is 0.64 um instead. ``rwl`` then leads the data wordline by 28 ps at ``ss_1v62_m40c`` and by 21 to 35 ps at the other four corners, against 18 to 27 ps with the full-size driver, and falls from 6 ps before to 25 ps after it over the corners, against 25 to 35 ps before it with the full-size driver, so the precharge, which waits for ``rwl`` to fall, starts no sooner.

      .. list-table:: Replica driver trim at ``tt_1v80_27c`` (pJ)
         :header-rows: 1

         * - Block or net
           - fba6407
           - 1c10cc3
           - Change
           - fba6407, 20 ps
           - 1c10cc3, 20 ps
           - Change, 20 ps
         * - array
           - 0.857
           - 0.883
           - +0.026
           - 0.844
           - 0.853
           - +0.009
         * - timer
           - 0.869
           - 0.872
           - +0.003
           - 0.856
           - 0.853
           - -0.002
         * - output stages
           - 0.493
           - 0.520
           - +0.026
           - 0.491
           - 0.491
           - 0.000
         * - amplifiers
           - 0.399
           - 0.396
           - -0.004
           - 0.400
           - 0.399
           - -0.001
         * - decoder
           - 0.308
           - 0.290
           - -0.017
           - 0.314
           - 0.290
           - -0.024
         * - registers
           - 0.266
           - 0.271
           - +0.005
           - 0.266
           - 0.266
           - 0.000
         * - clock
           - 0.071
           - 0.075
           - +0.004
           - 0.071
           - 0.071
           - 0.000
         * - write drivers
           - 0.003
           - 0.003
           - 0.000
           - 0.001
           - 0.001
           - 0.000
         * - **read**
           - **3.266**
           - **3.310**
           - **+0.043**
           - **3.244**
           - **3.225**
           - **-0.019**
         * - timer: ``sae``
           - 0.191
           - 0.191
           - 0.000
           - 0.191
           - 0.191
           - 0.000
         * - timer: ``pre_b``
           - 0.110
           - 0.110
           - 0.000
           - 0.099
           - 0.099
           - 0.000
         * - timer: ``wl_en``
           - 0.169
           - 0.169
           - +0.001
           - 0.163
           - 0.160
           - -0.003
         * - timer: ``isolate``
           - 0.125
           - 0.125
           - 0.000
           - 0.124
           - 0.124
           - 0.000
         * - timer: ``trip``
           - 0.079
           - 0.081
           - +0.002
           - 0.077
           - 0.077
           - 0.000
         * - timer: ``write_go``
           - 0.048
           - 0.049
           - +0.001
           - 0.041
           - 0.041
           - 0.000
         * - timer: ``precharge``
           - 0.023
           - 0.024
           - +0.001
           - 0.019
           - 0.019
           - 0.000
         * - timer: latches and gates
           - 0.124
           - 0.122
           - -0.002
           - 0.143
           - 0.143
           - 0.000

      The bench's 0.1 ns step made the trim look like a loss of 0.043 pJ, and the trim was first dropped on that figure (4fc01fe). In copies of the bench, three more sizings (NAND3 pull-up 1.26 um with a 2.6 or 3.9 um driver pull-up, or 0.84 um with 2.6 um) gave 3.306 to 3.315 pJ at the same step, with a like rise of the output stages, registers and clock, which the replica driver does not reach. At 20 ps the decoder saves 0.024 pJ and ``wl_en`` 0.003 pJ, and the array takes 0.009 pJ more, for 0.019 pJ saved against about 0.03 pJ expected. In the 20 ps copy ``rwl`` rises 10 ps sooner, the trip comes 0.6 ps sooner and the data wordline falls 1 ps sooner. ``pattern_short`` on 1c10cc3 met every row at the five corners (below), so the trim is kept.

   The rows at risk on the trimmed design, each run on the commit named:

   .. list-table:: Rows at risk after the trims
      :header-rows: 1

      * - Check
        - Bound
        - Before (d8eb8da)
        - After
        - Commit
      * - ``precharge.restore_ns`` at ``ss_1v62_m40c``
        - at most 2 ns
        - 0.785 ns
        - 1.84 ns
        - bfc8179
      * - ``sense.resolve_ps`` at ``ss_1v62_m40c``
        - at most 500 ps
        - 420.6 ps
        - 454.9 ps
        - fba6407
      * - ``offset``, 50 samples at ``tt_1v80_27c``
        - sigma at most 12 mV, every sample decided
        - 9.35 mV, 50 decided
        - 9.00 mV, 50 decided
        - fba6407
      * - ``decoder.rwl_lead_ps`` at ``ss_1v62_m40c``
        - ``rwl`` with the data wordline
        - 26.7 ps
        - 27.7 ps
        - 1c10cc3
      * - ``unit_split`` (``signoff/edeon_unit.toml``), five corners
        - at least 100 mV
        - 187 to 235 mV
        - 175 to 220 mV
        - 1c10cc3
      * - ``reset_read.errors`` at ``ss_1v62_m40c``
        - 0
        - 0 (f9a319e)
        - 0
        - 0e6f320
      * - ``sense_race.margin_ps`` at ``ss_1v62_m40c`` and ``ff_1v98_125c``
        - at least 0 ps
        - 865 and 370 ps
        - 961 and 382 ps
        - 1c10cc3

   .. list-table:: ``pattern_short`` at the five corners, before (a copy of d8eb8da) and after (1c10cc3, whose circuits are those of 0e6f320)
      :header-rows: 1

      * - Corner
        - Wrong bits
        - Access (ns)
        - Split (mV)
        - Swing (mV)
        - Kick (mV)
        - Write flip
        - Overlap (ps)
        - Energy (pJ)
      * - ``tt_1v80_27c``
        - 0, 0
        - 1.935, 1.946
        - 935, 829
        - 1682, 1730
        - 89, 69
        - 0.281, 0.281
        - 0, 0
        - 3.391, 3.264
      * - ``ss_1v62_m40c``
        - 0, 0
        - 2.869, 2.938
        - 967, 956
        - 1578, 1607
        - 67, 55
        - 0.273, 0.278
        - 0, 0
        - 2.707, 2.609
      * - ``ff_1v98_125c``
        - 0, 0
        - 1.522, 1.563
        - 919, 766
        - 1813, 1877
        - 115, 89
        - 0.296, 0.280
        - 0, 0
        - 4.839, 4.641
      * - ``sf_1v62_125c``
        - 0, 0
        - 2.319, 2.320
        - 884, 714
        - 1573, 1551
        - 69, 69
        - 0.263, 0.283
        - 0, 0
        - 2.844, 2.679
      * - ``fs_1v62_125c``
        - 0, 0
        - 2.428, 2.506
        - 645, 619
        - 1324, 1368
        - 98, 64
        - 0.339, 0.361
        - 0, 0
        - 2.857, 2.700

   Every row holds: no wrong bits, access at most 2.94 ns against 5 ns, a split of at least 619 mV against 100 mV, a write flip of at most 0.361 against 0.5, and no precharge overlap. Over the trims the high bitline's kick after the cut fell (89 to 69 mV at ``tt_1v80_27c``), and the lighter bitlines swing further before the wordline falls (1682 to 1730 mV), while the read takes up to 78 ps longer (``fs_1v62_125c``), from the slower amplifier and the smaller split. The stand-in of the replica column's precharge in ``sense_race`` was then still an ``edeon_precharge``, two 0.42 um devices where the macro has one; it is an ``edeon_replica_precharge`` since commit 5f9d711, and ``make crossings`` on that commit gave a margin of 365 to 957 ps over the seven crossing corners (``doc/crossings.rst``).

   ``pattern`` at ``tt_1v80_27c`` on commit 0e6f320, with all three trims, read every word right and gave a read energy of 3.336 pJ, an access of 1.95 ns, a split of 821 mV, a swing of 1732 mV, a write flip of 0.30 and no precharge overlap. On 4fc01fe, with the first two trims alone, it gave 3.309 pJ. The bench's 0.1 ns step cannot tell the two apart: copies of ``pattern_short`` at ``tt_1v80_27c`` with a 20 ps step gave 3.229 pJ on 4fc01fe and 3.214 pJ on 1c10cc3 (3.267 and 3.264 pJ at 0.1 ns), so the replica trim saves about 0.015 pJ, and the step moves the figure by up to 0.05 pJ on its own. The trims do not reach the 3 pJ limit, as the floor of the second design said: the array, 0.85 pJ at 20 ps, is the cell current times the wordline's time, and ``sae``, ``wl_en`` and ``isolate`` (0.19, 0.16 and 0.12 pJ) are gate loads of 16 or 17 blocks. With the trims ``standby`` at ``ff_1v98_125c`` gives 22.7 uA (23.2 uA on f9a319e), and the ``model`` bench at ``tt_1v80_27c`` reads the macro 0.33% late, with a model access of 1.915 ns and 0.183 ns from the trip to ``sae`` (0e6f320).

Drawn periphery, sae and the offset spread
------------------------------------------

Block row slow with the slices' sae wire
   The third draw met ``io_resolution`` at every corner with the old estimate of 8.8 fF of ``sae`` wire for the other 14 slices of the bench. With that stand-in raised to their extracted wire, 87.1 fF of ``sae`` and 21.8 fF of ``isolate`` (6.22 and 1.56 fF a slice), the first read after reset took 1.342 ns at ``ss_1v62_m40c`` and 1.333 ns at the crossing ``ss_1v62_125c`` (``signoff sim signoff/edeon_io.toml io_resolution --corner ss_1v62_m40c``, working tree on commit ee67717). The amplifier's output now crossed vdd/2 569 ps after ``sae``, against 444 ps with the light stand-in, since ``sae`` rose more slowly into some 190 fF. In the macro the 16 slices put about 100 fF of wire on ``sae`` beside the 70 fF of gates that the timer's ``sae`` driver was sized for. The driver is now twice as wide, 6 um over 2.4 um, and the bench drives ``sae`` through a ``sky130_fd_sc_hd__buf_8``, whose 8 um of pfet stand in for it. The row then reads 1.254 ns at ``ss_1v62_m40c`` and 1.291 ns at ``ss_1v62_125c``. Widening the set pull-up half as much again gained 56 ps more in a copy of the extracted netlist and was not taken. The same change moved ``sense``, ``offset`` and ``io_resolution`` to the extracted stand-ins, and ``pattern`` at ``ss_1v62_m40c`` read every word in 3.01 ns, against 3.71 ns with the first draw (``signoff sim signoff/edeon.toml pattern --corner ss_1v62_m40c``, commit ee67717).

Offset search undecided at slow and hot
   With the heavier ``sae`` stand-in, 12 of the 50 samples of ``offset`` at the crossing ``ss_1v62_125c`` ended with no decision at a split of about 3 mV by the end of their 3 ns steps, and printed no figure. Each step now runs to 4 ns. At ``tt_1v80_27c`` every step had decided by 3 ns, so the figure there does not move.

Offset spread wider on the drawn slice
   On the third draw the 50 samples of ``offset`` at ``tt_1v80_27c`` give a sigma of 14.29 mV with the slice extracted and 9.21 mV on the schematic at the same sizes (``signoff sim signoff/edeon.toml offset --corner tt_1v80_27c -j 3``, with ``--schematic`` for the second, commit ee67717). The row's 15 mV holds, and the schematic holds the plan's 12 mV, but the drawn slice does not. At the seven crossing corners the drawn slice gives 12.9 to 15.2 mV (``doc/crossings.rst``). The mean moved by no more than 2.4 mV from the schematic's at three corners, and the coupling of the sense outputs onto the inputs does not make the spread (note "Results of the third draw"). The cause was not found: the extracted devices carry the schematic's widths and lengths, and the dummies have all their terminals on a rail. It stays recorded here and in the crossings. The split that the amplifier sees in ``pattern`` (``sense_input_split``, over 300 mV at ``ss_1v62_m40c`` and ``tt_1v80_27c``) stands far above three sigmas of 15 mV and 50 mV.

Timer fault no longer measured
   With the ``sae`` driver doubled, the planted timer fault, which drew that driver ten times too long, no longer moved ``sense_delay``: in the clean-clone CI run on commit 337bee6 the ``model`` bench's own read of the macro returned a wrong ``dout0``, the bench exited with an error, and signoff does not count a row that prints no figure as caught. The fault now draws the driver 0.5 um long for 0.15 um, a slipped digit, and ``sense_delay`` reads 0.784 ns against 0.4 ns at ``tt_1v80_27c`` in a copy of the project with it planted (``signoff sim signoff/edeon.toml model --corner tt_1v80_27c``, commit 337bee6).

Output left set by a short reset at slow and cold
   The clean-clone CI run on commit 1eac4cc failed ``reset_read`` at ``ss_1v62_m40c``: after the reset pulse of 0.6 ns that aborts the read at 1.4 ns, all 16 outputs stayed at the 1 of the read before. A copy of the bench with the output latch of bit 0 probed (``signoff sim signoff/edeon.toml reset_read --corner ss_1v62_m40c``, then ngspice on the run folder with a 40 ps step) showed ``q_b`` rising to only 0.96 V before the pulse ended, so ``q`` never fell. The drawn slice had put 3.35 fF of wire on ``q_b``, and the driver's gates had doubled, while ``clear_up_reset`` was still 0.42 um. The slices' ``rst_n`` wire, 3.3 fF each, also blunted the pulse: it reached the latches at 0.17 V, and only for about 0.2 ns. ``clear_up_reset`` is now 0.84 um, drawn as such, and a ``sky130_fd_sc_hd__buf_4`` in ``edeon_core`` drives the 16 slices' ``rst_n`` from the macro's pin. The timer's reset pull-up on ``sae_b``, ``saebp2``, doubled to 2 um with the ``sae`` driver whose gate it charges; that alone did not mend the case. ``reset_read`` then holds at ``ss_1v62_m40c`` (0 bits), and ``io_resolution`` reads 1.256 ns there.

Drawn periphery: resolution
---------------------------

Block row missed on the extracted periphery
   The row ``io_resolution`` of ``signoff/edeon_io.toml`` times ``sae`` at vdd/2 to ``dout`` within 10% of vdd of its final level, with 100 mV on the bitlines and 10 fF on ``dout``, against the 1.3 ns of the second design. Its bench, ``benches/io_resolution.sp``, makes two reads on each of two bits: one bit reads one and then zero, the other zero and then one. The first read of one is the slowest, since it sets an output latch that ``sae`` arms in the same read after reset. The schematic meets the row at every corner; the drawn ``edeon_io`` of layout commit a7e30a4, extracted, misses it at three (``signoff sim signoff/edeon_io.toml io_resolution --corner NAME``, with ``--schematic`` for the schematic, on commit 6a83c41).

   .. list-table:: ``io_resolution.sae_to_dout_ns`` (ns, at most 1.3)
      :header-rows: 1

      * - Corner
        - Schematic
        - Extracted
        - First read of one, extracted
        - Read of zero, extracted
        - Second read of one, extracted
      * - ``tt_1v80_27c``
        - 0.806
        - 1.080
        - 1.080
        - 0.766
        - 1.003
      * - ``ss_1v62_m40c``
        - 1.272
        - 1.743 (missed)
        - 1.743
        - 1.169
        - 1.597
      * - ``ff_1v98_125c``
        - 0.616
        - 0.805
        - 0.805
        - 0.591
        - 0.756
      * - ``sf_1v62_125c``
        - 1.012
        - 1.352 (missed)
        - 1.352
        - 0.968
        - 1.252
      * - ``fs_1v62_125c``
        - 1.078
        - 1.382 (missed)
        - 1.382
        - 1.001
        - 1.256

   The amplifier is not what slowed. At ``ss_1v62_m40c`` its output ``sense_one_b`` crossed vdd/2 454 ps after ``sae`` on the extracted block and 449 ps on the schematic; its inner nodes carry 0.03 fF of wire each. The output latch took 1289 ps from there to ``dout`` at 90% of vdd, against 823 ps on the schematic: ``q`` rose 549 ps after the amplifier's output (380 ps on the schematic), ``q_b`` fell 338 ps later (147 ps) and ``dout`` crossed vdd/2 258 ps later (170 ps). The drawn latch is 38 um tall at the column's pitch, and its stacks of 0.42 um devices now drive 4.72 fF of wire on ``q_b``, 2.42 fF on ``q``, 5.19 fF on ``disarmed`` and 3.07 and 3.09 fF on the two amplifier outputs. In a copy of the extracted netlist at ``ss_1v62_m40c``, dropping the wire of one net gave 1.469 ns for ``q_b``, 1.480 ns for ``q``, 1.486 ns for both amplifier outputs and 1.678 ns for ``disarmed`` and ``armed``, and dropping all of them 1.099 ns. Without that wire the drawn block is faster than the schematic.

   The row stayed unmet on that draw. It is met since the third draw, with the output latch's stacks twice as wide and the timer's ``sae`` driver doubled (notes "Drawn periphery, third draw" and "Block row slow with the slices' sae wire"). At the time the mend was put as follows: about 0.45 ns must come back at ``ss_1v62_m40c``, and each of the wires on ``q_b``, ``q`` and the amplifier outputs is worth about 0.26 ns there, so the latch must sit beside the amplifier's outputs with ``q`` and ``q_b`` kept short, or its stacks must be sized for the wire they drive.

Amplifier slow at slow and hot, on the drawn periphery
   The ``sense`` bench resolved 100 mV in 559.2 ps at the crossing ``ss_1v62_125c`` on the schematic (``signoff sim crossings/edeon_crossings.toml sense --corner ss_1v62_125c``, commit 951299a), as ``make crossings`` found, against the 500 ps budget that the second design holds at ``ss_1v62_m40c``. On the extracted ``edeon_io`` (a scratch configuration that adds the ``sense`` bench to ``crossings/edeon_io_crossings.toml``, commit 6a83c41) it took 580.2 ps there, 538.2 ps for a one and 580.2 ps for a zero, and 480.1 ps at ``ss_1v62_m40c`` (456.5 and 480.1 ps), where the schematic takes 454.9 ps. On the extracted block the ``sense`` bench prints no ``dout_ps`` at ``ss_1v62_m40c``: its output has not risen by the end of the 3 ns run. The block row, which carries the resolution and the output together, gave 1.697 ns at ``ss_1v62_125c`` on the extracted block, 0.397 ns over its 1.3 ns, and 1.275 ns, 25 ps within it, on the schematic (``crossings/edeon_io_crossings.toml``, ``doc/crossings.rst``).

   The zero resolves later than the one because the drawn amplifier has an offset of its own. The ``offset`` bench without mismatch at ``tt_1v80_27c`` gives -25.5 mV on the extracted block against -1.1 mV on the schematic (the same scratch configuration, and ``signoff sim crossings/edeon_crossings.toml offset --corner tt_1v80_27c --samples 0``). The inputs float once ``isolate`` has cut them off, so what ``sae`` couples onto them when it rises lands as an offset, and the extraction puts 0.125 fF between ``sae`` and ``input_one`` against 0.066 fF to ``input_zero``. With the first set to 0.066 fF in a copy of the extracted netlist, the offset is +3.4 mV. The sense outputs are unequal too: ``sae`` couples 0.73 fF to ``sense_one_b`` and 0.44 fF to ``sense_zero_b``, and ``disarmed`` 0.20 and 0.06 fF. The row ``sense_offset_sigma`` judges the sigma over mismatch samples, which a fixed offset does not move, so no row catches it; the next draw should route ``sae`` clear of both inputs or at equal distance.

   A mend is out of reach at an acceptable cost. In a probe copy of the ``sense`` bench at ``ss_1v62_125c``, with the other 14 amplifiers' ``sae`` load grown with the tail at 1.8 fF a micron, a tail of 0.84 um gave 559 ps, 1.0 um 546 ps, 1.2 um 529 ps, 1.5 um 508 ps, 2.0 um 484 ps and 3.0 um 452 ps, and a ``sae`` buffer of twice the drive 537 ps. Meeting 500 ps takes a tail of about 1.8 um in all 16 amplifiers, about 15 um more gate on ``sae``, or 20 to 29 fF. That is a third to a half more charge on a net that takes 0.19 pJ a read at ``tt_1v80_27c``, 0.06 to 0.09 pJ a read before the wider ``sae`` driver that would keep its edge, on a read energy that already stands out of reach at 3.28 pJ against 3.0 pJ. In the drawn amplifier only the offset above is left to mend: balanced ``sae`` coupling would bring the zero back to about the one's 538 ps, still over 500 ps. The budget miss stays recorded in the crossings; the access holds with a wide margin at that corner (``pattern_short`` 2.92 ns against 5 ns). The decision is to leave the amplifier's sizes and record the miss.

High bitline after the cut
--------------------------

High bitline dips after the cut
   In ``pattern`` the high bitline of column 15 falls by 67 to 114 mV between the cut (``isolate`` at vdd/2) and the start of the precharge, a figure that the bench prints as its kick. The cause was traced on one read, word 14 at ``tt_1v80_27c``, in a copy of the ``energy`` deck of commit 5baf018 with a 1 ps step from 30.5 to 34.5 ns, run with ``signoff sim`` through a scratch configuration that added the copy as a bench, with column 15 and the replica column extracted from the drawn unit. That read holds a zero, so ``blb15`` is the high bitline. At the 1 ps step it fell by 46.2 mV, against the 69 mV of ``pattern_short`` at the same corner with its 0.1 ns step over every read.

   The mechanisms were then taken apart on column 15 alone: the extracted unit with its write driver, amplifier and output latch, fed with the waveforms of the macro run for the wordline, ``pre_b``, ``isolate``, ``sae``, ``din`` and ``we_en`` and for ``rbl``, with the cell states of the macro. The column alone reproduces the macro's 46.2 mV as 47.5 mV once the write driver's floating hold node starts at the 1.93 V that it held in the macro. Each line below changes one thing in that copy.

   .. list-table:: Fall of ``blb15`` from the cut, word 14 at ``tt_1v80_27c`` (mV)
      :header-rows: 1

      * - Column 15 alone
        - Whole window
        - Cut to +50 ps (``isolate`` edge)
        - +50 to +200 ps (wordline falls)
        - +700 ps to the precharge (``pre_b`` edge)
      * - as in the macro, schematic periphery
        - 47.5
        - -2.1
        - 35.3
        - 15.3
      * - ``sae`` held low, so the amplifier never fires
        - 47.5
        - -2.1
        - 35.4
        - 15.3
      * - no write driver
        - 38.4
        - -15.7
        - 27.4
        - 28.1
      * - no write driver, wordline held high
        - 13.4
        - -15.7
        - 1.3
        - 29.5
      * - no write driver, ``bl15`` held from +50 ps on
        - 34.2
        - -18.7
        - 25.7
        - 28.6
      * - drawn ``edeon_io``, extracted (merge 6a83c41, layout a7e30a4)
        - 41.9
        - 0.5
        - 28.4
        - 13.6

   A negative fall is a rise. The wordline's falling edge moves the high bitline most, about 26 mV, through the selected cell's access device, whose gate overlaps the bitline while the device is off on the high side, and through the wordline's crossing. The write driver adds about 8 mV: its hold device on the high side has its gate on the falling low bitline and its channel on, so the low bitline drags the high one and the floating hold node. The falling ``pre_b`` takes 14 to 15 mV more before the precharge devices turn on (28 to 30 mV without the write driver's capacitance), through their gates and the 0.17 fF of wire between ``pre_b`` and ``blb`` in the drawn unit; the kick figure includes it because it ends when ``pre_b`` crosses vdd/2. The rising ``isolate`` lifts the bitline by up to 16 mV. The amplifier plays no part: its inputs are cut off before ``sae`` rises, and holding ``sae`` low changes nothing.

   Before the cut the replica bitline moves ``blb15`` further. The drawn unit has 0.72 fF between ``rbl`` and ``blb``, and ``rbl`` falls by 1.8 V at the trip, so ``blb15`` stood 79 mV lower at the cut than with that capacitance moved to ground. This falls outside the kick, and it narrows the split only when ``blb`` is the high bitline.

   The design does not change. The dip comes after the amplifier's inputs are cut off, the precharge restores it, and it moves no cell, since only the high side's bitline falls and by less than 120 mV at any corner. The ``rbl`` coupling costs at most about 80 mV of a split that is at least 619 mV at the cut (``pattern_short``, five corners). The traced read is one of the macro's reads at one corner; the kicks of the 0.1 ns runs are coarse figures of fast edges, as "Notes on the tools and the kit", section signoff, warns.

Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added cases 12 and 13. A reading of the drawn-unit, model, logic and flow plans against the first macro added findings 14 to 18, a review of the first macro as built added cases 19 to 22, a review of the read-energy plan added cases 23 to 27, and a review of the plan for the model per load, byte write and the drawn bit slice added cases 28 to 30 on the model and cases 31 and 32 on the order of the energy trims and on byte write, which were taken with byte write. A reader who had no part in the drawn periphery then worked its matching and its extracted sense timing through at ``ss_1v62_m40c`` and ``fs_1v62_125c`` on its first draw, and added cases 33 to 36. The table gives each failing case, its severity, the fix taken and the test or run that covers it. Rows, figures and benches are those of ``signoff/edeon.toml``.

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
     - ``pattern.errors`` checks ``dout`` = 0 at the end of every write before the first read; ``logic_reset`` (``logic.unknown_outputs``), the reset test of the model and of the gate-level ``edeon_front``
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
     - The project's own row ``model_access`` holds the model's access at every corner. The timer fault is aimed at ``sense_delay`` instead (finding 15).
     - own row ``model_access`` (``model.access_ns`` at most 5 ns) at every corner
   * - 12
     - With ``addr[3:1]`` stuck low, a checkerboard written in full and then read back returns the right parity from words 0 and 1 for every address, so 14 missing words pass.
     - high
     - The sequence writes the checkerboard, then goes up the addresses reading each word and writing its inverse, then reads the inverse from word 15 down. A word that aliases another of the same parity returns the wrong value.
     - ``pattern_typical`` and ``pattern_corners`` (64 cycles); ``tests/test_pattern_plan.py`` runs the sequence on a word memory with each address bit stuck and with single aliased words, and each gives wrong reads
   * - 13
     - No bench measured how soon the written cell flips within the wordline pulse, so a nominal cell that flips at 95% of the pulse passes while a weaker cell in the array loses the write.
     - medium
     - The ``pattern`` bench prints the flip time of the written column 15 cell as a share of its wordline pulse. Column 15 is the drawn unit, simulated as extracted.
     - own row ``write_flip`` (``pattern.flip_ratio`` at most 0.5) at every corner
   * - 14
     - With the unit extracted, the ``pattern`` deck set ``.ic`` on and saved ``xdut.xcore.xunit.xdata0.q``, but the extracted unit is one flat subcircuit whose node is ``xdata0_q``. signoff renames such nodes only where the deck itself instantiates the drawn cell, so every ``pattern`` row would fail.
     - high
     - ``scripts/pattern_plan.py`` names the unit's inner nodes as they are in the extracted netlist (``xunit.xdata0_q``).
     - ``tests/test_deck_nodes.py`` resolves every node that the ``pattern``, ``pattern_short``, ``standby`` and ``reset_read`` decks save or initialise through the schematics and ``build/extracted/edeon_unit.spice``, and refuses the schematic name; ``pattern_short`` and ``pattern`` run on the extracted unit
   * - 15
     - The timer fault (the sense-enable driver drawn ten times too long) adds about 1 ns at ``ss_1v62_m40c``, which leaves access under both 5 ns rows, and moves neither the split nor the swing nor the overlap, so no row caught it.
     - high
     - The ``model`` bench fits the stage from the replica trip to ``sae`` and prints it, and the project's own row ``sense_delay`` holds it to the plan's 0.4 ns at typical. The fault is aimed at that row alone. The design is unchanged.
     - own row ``sense_delay`` (``model.sense_delay_ns`` at most 0.4 ns at ``tt_1v80_27c``); the fault ``timer_sense_driver_long`` moves it from 0.097 to 0.893 ns
   * - 16
     - A model bench with its own 16x16 transistor read of ``pattern`` length at five corners, and a fault aimed at ``read_access``, would each add some 16 minutes a corner and bring CI near 60 minutes.
     - high
     - The model's transistor read is one short read of the macro at ``tt_1v80_27c`` only; at the other corners ``model_access`` rests on the 4x4 and 8x8 paths. No fault reruns ``pattern``, and the two configurations run side by side.
     - the CI run's time, recorded in the README with the run
   * - 17
     - The stock OpenROAD synthesis has no clock-gating pass, so the routed ``edeon_front`` would clock all 16 ``din`` registers on every read (about 0.66 pJ more a read) and silently undo case 5. A balanced clock tree cannot shorten the ``din`` hold either, since the gate's delay stays in the ``din`` clock path.
     - medium-high
     - The flow starts from the project's gated netlist (``SYNTH_NETLIST_FILES``). The inputs carry a minimum input delay of 0.3 ns from the ``clk`` pin, so the flow's hold repair pads the ``din`` paths; the ``din`` resets get a delayed branch of their own for their removal time.
     - ``flow_hold_slack`` (0.060 ns at slow, 5% derate); ``tests/test_front_gating.py`` on the committed and the routed netlist; ``read_energy``
   * - 18
     - The crossing "passives against transistors" moved only the kit's own resistor and capacitor models, which Edeon does not use, so it repeated the plain corner.
     - medium
     - Every estimated wire load is its value times ``wire_scale``, 1 at the sign-off corners and 0.84 or 1.23 at the wire-load crossings, the ends of the kit's interconnect capacitance spread. The extracted unit's capacitance is not scaled.
     - ``make crossings`` (``doc/crossings.rst``), corners ``ss_1v62_m40c_wire_low`` and ``ff_1v98_125c_wire_high``
   * - 19
     - The replica bitline ``rbl`` was pulled to about -0.13 V when ``rwl`` fell and floated there for about 0.5 ns, since nothing drives it between the fall of ``rwl`` and the precharge, which forward-biased the replica access junctions.
     - low
     - A keeper of two series NMOS in ``edeon_timer``, gated by ``done`` and ``pre_b``, holds ``rbl`` at ground from the trip until ``pre_b`` falls. A dip around the fall of ``rwl`` remains: about -0.09 V for some 40 ps in ``pattern_short``, and -0.12 V in ``pattern`` with the extracted column (see the design notes). With a 1 ps step it is -27 mV for about 60 ps while ``rwl`` falls, coupled through the four replica access devices, and the deeper figures come from the benches' 0.1 ns step; at ``ff_1v98_125c`` the idle extracted unit draws 35 nA more through ``rbl`` at -0.12 V than at ground, which is harmless.
     - ``pattern_short`` at ``tt_1v80_27c``, a copy of ``energy`` with a 1 ps step, and the bench ``rbl_junction`` at ``ff_1v98_125c`` and ``tt_1v80_27c`` on the extracted unit, recorded in the design notes
   * - 20
     - ``pre_b`` falls once amplifier 0 alone has resolved, so an amplifier slowed by its offset could lose its decision to the precharge.
     - medium
     - No change to the circuit. A block bench drives the real timer with 16 ``edeon_io`` and 17 precharge blocks, with amplifier 0 given the smallest split plus a 3 sigma offset and the others the split minus it.
     - own row ``sense_before_precharge`` (``sense_race.margin_ps`` at least 0) at every corner
   * - 21
     - At ``ss_1v62_m40c`` a reset from 0.8 to 3 ns after the clock edge of a read left ``dout`` holding the aborted read once ``rst_n`` rose, because ``sae`` fired during the reset and the low amplifier output came back only after ``rst_n`` had risen.
     - high
     - ``edeon_timer`` takes ``sae`` down at once on reset through an abort latch, and ``edeon_dout`` takes the sense outputs only once ``sae`` has risen after a reset.
     - own row ``reset_read`` (``reset_read.errors`` at most 0) at every corner, three reset timings and re-reads of the aborted word and of word 0
   * - 22
     - At the crossing ``ff_1v98_m40c`` the operating point left the precharge off with ``rbl`` low and ``sae`` high, and reset could not clear that state, so the timer held itself and the first write did not happen.
     - high
     - The abort latch of case 21 ends the access on reset, so the precharge restores ``rbl`` once ``rwl`` is down.
     - ``make crossings``, ``pattern_short`` at ``ff_1v98_m40c`` (``doc/crossings.rst``)
   * - 23
     - The read-energy plan needed 2.32 pJ of savings from 4.87 pJ at ``tt_1v80_27c``, but its levers added up to 1.7 pJ, so ``energy`` would have come to about 3.17 pJ and ``pattern`` to about 3.22 pJ. The decoder had no lever, and a cut of the cell current made it worse (longer access devices double the access gates on each wordline and slow its rise at ``ss_1v62_m40c``).
     - high
     - The budget is rebuilt block by block from a measured probe (2.79 pJ), with a decoder line and no cut of the cell current. A row still missed after three recorded attempts stays open with its best figure and split.
     - ``read_energy`` in ``pattern`` at ``tt_1v80_27c``; the ``energy`` split of every attempt in the design notes (note "Read energy, second design") and in the datasheet
   * - 24
     - The isolation saving was booked under the column periphery, but the kick is bitline charge that the precharge returns from the array supply. A pair small enough to kick at most 50 mV multiplies its mismatch by about 2.8 and breaks the 12 mV offset.
     - high
     - The kick is booked under the array, and the periphery is split into amplifiers and output stages, each with its own budget. The input pair keeps 0.7 um2 a device and is isolated from the bitlines at the trip.
     - the ``energy`` split; ``offset`` with the isolation devices in the bench, 50 samples at ``tt_1v80_27c`` in the sign-off and the 300-sample run of ``make mismatch`` (``doc/mismatch.rst``)
   * - 25
     - ``wl_en``, ``sae``, ``pre_b`` and ``trip`` alone took about 0.45 pJ after the plan's levers, and moving ``wl_en`` to the predecoder would put two more gates between the trip and the end of the wordline (about 0.3 V more swing) and end ``rwl`` before the data wordlines.
     - high
     - ``wl_en`` stays at the last NAND3, so the wordline falls within two gates of the trip, and the timer is budgeted net by net.
     - the timer's split by net in the design notes; ``pattern.overlap_ps`` and ``pattern.swing_mv`` at every corner
   * - 26
     - Each amplifier and output latch put 3.68 um of gate on ``sae``. Removing the output arming gates would undo case 21, a 1 um tail resolves near its budget, and isolation devices gated by ``sae`` turn off only after the tail conducts, so the kick still passes.
     - medium
     - The arming gates stay, and the amplifier gets 0.5 ns to resolve at ``ss_1v62_m40c``. The isolation has its own net, ``isolate = nand(rbl, sae_b)``, which rises with the trip, one gate ahead of ``sae``, and is budgeted in the timer. Driven from the trip latch, as first planned, it rose after ``sae`` (note "Isolation after sae").
     - own row ``reset_read`` at every corner and in ``make crossings``; ``sense.resolve_ps`` at ``ss_1v62_m40c``; the ``energy`` split
   * - 27
     - At ``fs_1v62_125c`` the write pulse is mostly the fixed delay after the trip, and halving the cell current would take the flip to about 0.56 of the pulse against 0.5. Fewer replica cells on ``rwl`` would lengthen every read and its swing.
     - medium
     - The cell and the four replica cells on ``rwl`` stay as they are. A cell change would be made only with the flip within 0.45 of the pulse at ``fs_1v62_125c`` in ``pattern_short`` before a redraw, and none was made.
     - own row ``write_flip`` at every corner; no ``pattern_short`` run for a redraw, since the unit was not redrawn
   * - 28
     - The 4x4 and 8x8 paths differ by 123 ps at ``tt_1v80_27c``, and decode, wordline and replica explain 64 ps of it, so the sense and output parts grow with the array too. With the output held constant, equations per load would still read the 16x16 macro 3.7% early (1.787 against 1.856 ns) and 64x64 at ``ss_1v62_m40c`` about 13% early.
     - high
     - The sense and output parts each follow the columns, the load on ``sae``, whose slower edge delays the amplifiers' resolution, and the output part ends at the last ``dout`` of all columns.
     - ``model_agreement`` at ``tt_1v80_27c``; own row ``model_path_agreement`` (``model.path_error_pct`` against the 16x16 path) at every corner; ``make model-large`` at 32x32 and 64x64 (``doc/model.rst``)
   * - 29
     - At 64 rows a 2-to-4 beside a 3-to-8 predecoder gives only 32 selects, so two rows open together on word 63, both bitlines fall and ``dout0`` resolves at random. The front registers only four address bits, and a predecoder fan-in term cannot be fitted from paths that both use 2-to-4 predecoders.
     - high
     - The path writer puts two 3-to-8 predecoders (``edeon_predecoder3``, 8 gates a line) at 64 rows and a 2-to-4 beside a 3-to-8 at 32 rows, registers the address bits beyond four in kit flip-flops on the same clock, and the model takes the address path's arrival at the wordline driver from a decoder block deck at the same corner inside the ``model`` bench.
     - the path writer's test that every address selects exactly one row at 32 and 64 rows; the 64x64 path reading the right word in ``make model-large``; the decoder deck in the ``model`` bench
   * - 30
     - Square paths fix only the sum of a row slope and a column slope, so the restore of a 64x16 array could lie anywhere from 2.38 to 4.19 ns at ``ss_1v62_m40c``. The replica part, timed from the data wordline, had a negative row slope at ``ff_1v98_125c`` and ``sf_1v62_125c``, because the data wordline lags ``rwl`` by an amount that follows the columns.
     - medium
     - Each part follows the one load that its circuit drives, the replica part is timed from ``rwl`` at 50%, and the wordline part ends at ``rwl``. A figure for a shape that is not square is printed and tabulated as an estimate.
     - the fitted slopes at each corner in ``doc/model.rst``; the ``model`` bench's ``estimate_`` figures
   * - 31
     - The isolation devices (inside ``edeon_io``) and the precharge (inside the drawn ``edeon_unit``) were to be trimmed after ``edeon_io`` was drawn, so both layouts would fail LVS until redrawn, and the offset and the slice's own row would need proving twice. Dropping the charge device on ``rblb`` needs a precharge cell of its own for the replica column.
     - medium
     - The trims come with byte write, before ``edeon_io`` is drawn. The replica column has its own precharge cell, ``edeon_replica_precharge``, and the unit is redrawn by its script in the same step.
     - LVS of ``edeon_unit`` in ``signoff/edeon_unit.toml`` after the redraw; ``offset`` in CI (50 samples at ``tt_1v80_27c``) and the 300-sample run of ``make mismatch`` (``doc/mismatch.rst``) with the 0.64 um isolation devices; ``precharge.restore_ns`` and ``sense.resolve_ps`` at ``ss_1v62_m40c`` and in ``make crossings`` (``doc/crossings.rst``); ``io_resolution`` of the drawn ``edeon_io`` in ``signoff/edeon_io.toml``
   * - 32
     - The trims add to 0.27 pJ, not 0.24 pJ, so ``pattern`` reaches about 3.17 pJ, not 3.1 pJ. Two mask registers clocked on every edge and a second clock gate would add about 0.06 to 0.1 pJ to each read.
     - medium
     - The mask is registered with ``din`` behind the existing write clock gate, so a read clocks no more registers, and one gate is kept. The target is about 3.2 pJ.
     - ``read_energy`` in ``pattern`` at ``tt_1v80_27c``, open in ``signoff/pending`` with its best figure; the ``energy`` split by block before and after the mask in the design notes (registers 0.270 and 0.268 pJ a read, note "Read energy after the byte mask"); ``tests/test_front_gating.py``, which checks that every ``din`` and ``wmask`` register, and no other, is clocked through the one gate
   * - 33
     - On the first draw of ``edeon_io``, extracted, ``io_resolution`` took 1.743 ns at ``ss_1v62_m40c`` and 1.382 ns at ``fs_1v62_125c`` against 1.3 ns, on the first read after reset. The amplifier resolved as on the schematic; the output latch took 887 ps from the amplifier's output to ``q_b`` (527 ps on the schematic), since its stacks of 0.42 um devices drove 4.73 fF of wire on ``q_b`` and 2.42 fF on ``q``.
     - high
     - A second floorplan puts the output latch under the amplifier and the write logic at the bottom (28 um high, against 38 um). The set pull-up, the clear stack, the four sense-gated devices and the driver are twice as wide, and the third draw draws them. The timer's ``sae`` driver is twice as wide for the 100 fF of slice wire that ``sae`` now carries.
     - ``io_resolution`` in ``signoff/edeon_io.toml`` at every corner, and at the seven crossing corners (``doc/crossings.rst``); ``read_access`` at ``ss_1v62_m40c`` in ``pattern``
   * - 34
     - The first draw had a systematic offset of -25.5 mV at ``tt_1v80_27c``, -15.1 mV at ``ss_1v62_m40c`` and -27.8 mV at ``fs_1v62_125c`` with no mismatch, against about -1 mV on the schematic. The matched nets had equal totals, but not equal coupling to the nets that move during the decision: ``sae`` 125 against 66 aF onto the floating inputs and 732 against 444 aF onto the sense outputs, and ``disarmed``, which falls with ``sae`` on the first read after reset, 197 against 59 aF. It took all of the 14 mV that a 100 mV split leaves over three sigmas and 50 mV.
     - high
     - ``sae`` comes down in two mirrored spines and passes both sense outputs alike (569 aF each); ``disarmed`` is shielded from ``sense_one_b`` by a vss poly line and supply stubs (9 aF against 0). The third draw's nominal offset lies within 2.4 mV of the schematic's at three corners.
     - the nominal offset runs of the third draw in the design notes ("Drawn periphery, third draw"), outside CI; ``sense_offset_sigma`` in CI, which judges the spread and not the mean. No row holds the mean, since the schematic itself sits at +4.2 mV at ``ff_1v98_125c`` from the output latch's load
   * - 35
     - With the boundary of ``edeon_io`` on that of ``edeon_unit``, the two met2 bitlines stopped 0.265 um apart, so ``bl`` and ``blb`` were open; with the slice moved up to join them, the li of the write pulls' gate contacts came within 0.065 um of the unit's bitline contacts (li.3).
     - medium
     - Both scripts run the bitlines to their boundary, and ``layout/edeon_io.py`` keeps every other layer half a spacing inside its top edge and checks it as it draws.
     - a scratch assembly of two slices and the unit, checked with the kit's KLayout deck on one thread, outside CI (design notes, "Bitlines open under the unit"); LVS of ``edeon_unit`` and ``edeon_io`` in CI
   * - 36
     - ``io_resolution`` loaded ``sae`` and ``isolate`` for the other 14 slices with the old wire estimate of 8.8 fF each, where the slices carry 5.77 and 1.43 fF each, so the row read 67 ps fast at ``ss_1v62_m40c``.
     - low
     - ``io_resolution``, ``sense`` and ``offset`` load the other slices with their extracted wire (6.22 fF of ``sae`` and 1.56 fF of ``isolate`` a slice in the third draw).
     - ``io_resolution`` at every corner

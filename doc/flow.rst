Routing the input registers
===========================

The input registers ``edeon_front`` go through the kit's stock OpenROAD flow (ORFS, platform ``sky130hd``), and the routed netlist is the one that the macro simulates. This page tells you how to run the flow, what it is told, and what it gives.

Running it
----------

Run ``make front``. It takes about a minute on two cores and does four steps:

1. Yosys synthesises ``logic/edeon_front.sv`` with ``logic/edeon_front.tcl``, which puts the 16 ``din`` and 2 ``wmask`` registers behind the kit's clock gate, and writes ``build/front/edeon_front.v``.
2. ``flow/front_flow.sh`` runs ``make -f $FLOW_HOME/Makefile`` with ``flow/edeon_front.mk`` in an empty ``build/front/flow``, from floorplan to the routed, filled and extracted design. ``FLOW_HOME`` defaults to ``/opt/orfs/flow``.
3. ``flow/edeon_front_routed.tcl`` reads the routed netlist ``6_final.v`` into Yosys JSON.
4. ``flow/front_netlist.py`` writes ``build/front/edeon_front.spice`` with the ports in the order of the synthesised module, and checks it against the routed DEF.

After a change to the RTL, the constraints or the flow settings, run ``make update`` to copy the netlist to ``cells/edeon_front.spice``, and commit it. Sign-off compares the two (``[[rebuilt]]``), so the flow must give the same netlist on every run: two runs from an empty folder gave byte-identical ``6_final.v`` and SPICE files.

Run ``signoff sim signoff/edeon.toml flow`` to time the routed design. The ``flow`` bench runs ``flow/flow_figures.py``, which times ``build/front/flow`` in OpenROAD with ``flow/edeon_front_sta.tcl``, one corner a session, and prints the figures below. It fails when the routed design or a report is missing, or when a path is left untimed.

Flow settings
-------------

The stock synthesis has no clock-gating pass: it would clock all 16 ``din`` registers on every read, about 0.66 pJ more a read, and the 2 ``wmask`` registers with them. The flow therefore starts from the project's gated netlist (``SYNTH_NETLIST_FILES``), and ``tests/test_front_gating.py`` checks that the committed netlist still clocks every ``din`` and ``wmask`` register, and no other, through the gate.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORNERS``
     - ``slow`` (``ss_n40C_1v60``), ``fast`` (``ff_100C_1v95``)
     - the kit's slow logic is slowest cold and its fast logic fastest hot
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/edeon_front_post_cts.tcl``
     - reads the SDC again once the clock is propagated, gives the resets of the gated registers a delayed branch, then repairs setup and hold at both corners
   * - ``PRE_CTS_TCL``
     - ``flow/edeon_front_pre_cts.tcl``
     - no tree on ``clk``, and the clock gate sized to ``dlclkp_4``; see below
   * - ``BUFFER_PORTS_ARGS``
     - ``-inputs``
     - an output buffer costs 0.28 ns at ss of the 1.1 ns budget
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - margin over the flow's own timing
   * - ``OR_SEED``, ``NUM_CORES``
     - 7, 2
     - repeatable runs

``clk`` reaches six registers and the clock gate. With the stock clock tree, the flow built a tree on it and added delay buffers to balance it against the gated registers. The clock then reached the registers 1.3 ns after the pin at ss, which alone exceeds the 1.1 ns budget to ``acc_q`` and ``addr_q``. The pin's driver therefore drives ``clk`` directly. The clock gate drives its 16 registers itself, and at ``dlclkp_1`` size its clock edge took 0.8 ns at ss, so the flow sizes it to ``dlclkp_4``.

The gate clocks the ``din`` and ``wmask`` registers about 0.5 ns after the others at ss. With ``rst_n`` allowed to rise 0.3 ns after the edge, it then reached them 0.45 ns inside their removal time (the kit's ``dfrtp`` needs 0.7 to 0.9 ns at ss), and the flow's hold repair does not pad removal paths. After the tree, ``flow/edeon_front_post_cts.tcl`` therefore drives the 18 resets of the gated registers from a ``buf_8`` of their own (``reset_din_driver``) behind a ``clkdlybuf4s25_1`` (``reset_din_delay``). The removal window of ``dfrtp`` at ss is only about 0.3 ns wide, since its recovery time is negative, so the delay has room on both sides.

Constraints
-----------

``flow/edeon_front.sdc`` names ports only. Input and output delays count from the clock edge at the ``clk`` pin, which is how the macro's user sees them. Cells and nets are derated by 5%, early and late.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - ``clk``
     - 10 ns, driven by ``clkbuf_4``
     - 100 MHz
   * - ``rst_n``, ``ce``, ``we``, ``wmask``, ``addr``, ``din``
     - input delay at most 9.0 ns, at least 0.3 ns; driven by ``buf_2``
     - setup of 1 ns and hold of 0.3 ns to the rising edge
   * - ``done``
     - input delay at most 8.0 ns, at least 1.0 ns
     - the timer releases ``done`` after the precharge; only its fall (recovery and removal of ``acc_q``) is timed
   * - ``acc_q``, ``we_q``, ``addr_q``
     - output delay at most 8.9 ns, at least 0; 10 fF
     - 1.1 ns from ``clk`` at ss in the timing budget
   * - ``din_q``, ``wmask_q``
     - output delay at most 8.1 ns, at least 0; 10 fF
     - needed at the write enables, which follow ``acc_q`` by the 0.8 ns ``wl_en`` chain
   * - all
     - fanout at most 6
     - splits ``rst_n`` into a buffer tree, since its removal time grows with its slew

The window for ``done`` is wide on purpose. In ``pattern_short`` on the routed netlist, with ``done`` probed, it fell 1.99 to 2.09 ns after the edge at ``tt_1v80_27c`` and 3.08 to 3.16 ns after it at ``ss_1v62_m40c``, over six accesses each; the fast corners were not simulated for it.

Because the delays count from the pin, the clock gate's delay on the ``din`` registers shows as a hold miss at the pins, and the flow pads the ``din`` paths with delay buffers (24 ``clkdlybuf4s15_1`` on the inputs in all, with the ``wmask`` inputs).

Results
-------

These figures come from ``make front`` and ``signoff sim signoff/edeon.toml flow`` on commit bb076b2, whose registers take the byte mask. The design is 49.8 by 49.8 um, with 66 cells that hold devices and 1,027 um2 of cell area (52% of the core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Slow
     - Fast
     - Worst
   * - Violations after detailed routing
     - ``flow_routing``, at most 0
     -
     -
     - 0 (met)
   * - Setup slack (ns)
     -
     - 0.093
     - 0.761
     -
   * - Recovery slack (ns)
     -
     - 0.209
     - 0.689
     -
   * - ``setup_slack_ns``
     - ``flow_setup_slack``, at least 0
     -
     -
     - 0.093 (met)
   * - Hold slack (ns)
     -
     - 0.027
     - 0.200
     -
   * - Removal slack (ns)
     -
     - 0.182
     - 0.314
     -
   * - ``hold_slack_ns``
     - ``flow_hold_slack``, at least 0
     -
     -
     - 0.027 (met)

The worst setup path is ``clk`` to ``we_q`` at slow, within the 1.1 ns budget by 0.093 ns. The worst hold path is the ``din[9]`` input at slow. The ``din`` and ``wmask`` data hold, which the clock gate broke before the flow padded it, is met at both corners.

The slacks are taken on the flow's own extraction (``6_final.spef``, one RC corner), with the Liberty corners above. The kit's Liberty is much slower than its SPICE models: the ``front`` bench at ``ss_1v62_m40c`` gives 435 ps from ``clk`` to ``acc_q`` on the routed netlist, where the slow Liberty gives about 1 ns. The macro simulates the routed cells without their extracted wiring.

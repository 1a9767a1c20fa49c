Timer locked at power-up at ``ff_1v98_m40c``
   In ``pattern_short`` at ``ff_1v98_m40c`` the operating point starts the macro with ``pre_b`` and ``sae`` high, ``rbl`` at 0.56 V and the bitlines of column 15 at 0.55 and 0.72 V, and the reset, which ends at 5 ns, does not change that state. No wordline rises at the first write, 8 bits read back wrong, no read is timed (``access_ns`` 10), and the post script stops because wordline 0 makes no pulse. The timer holds itself in this state. ``rbl`` low keeps ``trip`` high, which sets the trip latch whatever ``release`` is and raises ``sae``. ``pre_b`` can only fall once ``waiting`` is low, that is once an amplifier output has fallen, but with both bitlines near 0.6 V the input pair barely conducts at -40 C, so neither output falls, the precharge stays off and ``rbl`` is never restored. ``rst_n`` clears ``acc_q`` and ``release`` but reaches neither ``trip`` nor ``waiting``, so reset cannot break the loop, although the architecture has reset restore the precharge. At the other corners the operating point lands with the precharge on, so the lock is not seen there, but any power-up that leaves ``rbl`` low can meet it.

   The fix belongs in ``edeon_timer``: let reset force ``waiting`` low, as ``waiting = nor(tripped_b, ready, reset)`` with ``reset`` the inverse of ``rst_n``, which takes an inverter and a third input (four devices). In a copy of commit ``2b63170`` with that change, ``pattern_short`` at ``ff_1v98_m40c`` started with ``pre_b`` low and gave 0 wrong bits, 0.943 ns access, 1215 mV split and a write flip of 0.26. The change is not made here, since ``edeon_timer`` is changing on another branch.

Write driver slow at ``ss_1v62_125c``
   ``write`` at ``ss_1v62_125c`` took 153.5 ps from ``we_en`` to the bitline at 10% of vdd, against 150 ps (30% of the bench's 0.5 ns pulse). At 1.62 V the nfets are slowest hot, and the discharge runs through two 4 um nfets in series, the shared enable device and the data device. The worst of the five sign-off corners is 139.2 ps at ``fs_1v62_125c``. Two changes were tried in copies of commit ``6468b66``, whose circuits equal those of the runs above. A 6 um enable device gave 140.5 ps, but it adds about 32 um of gate to ``we_en``, which then rises later in the macro, and the write flip of ``pattern_short`` grew from 0.357 to 0.374 at ``fs_1v62_125c`` and from 0.340 to 0.349 at ``ss_1v62_125c``. Data devices of 5 or 6 um gave 150.9 and 150.3 ps, since their own drain capacitance grows on the bitline. Neither was kept, because the binding figure, the write flip of the macro, stays at 0.34 or less at every crossing corner and would only get worse. Meeting the block budget needs a faster ``we_en`` edge from ``edeon_timer`` together with the wider enable device.

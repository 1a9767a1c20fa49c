Misses of earlier runs, since mended
   An earlier ``make crossings`` on commit ``2b63170`` found two misses, and the run on commit ``f469500`` one of them. Both are mended in the circuits of the table above, and each has a note in ``doc/design_notes.rst``.

   * ``pattern_short`` at ``ff_1v98_m40c`` failed with 8 wrong bits, because the timer held itself with the precharge off and ``rbl`` low after the operating point, and reset could not clear it (note "Timer locked at power-up"). The abort latch that reset now sets in ``edeon_timer`` ends the access and restores the precharge.
   * ``write`` at ``ss_1v62_125c`` took 153.5 ps and then 151.7 ps against 150 ps (note "Write driver slow at slow and hot"). The write driver's enable device is now 6 um and the ``we_en`` driver in ``edeon_timer`` 6/15 um.

Benches not run at the crossing corners
   The own rows ``reset_read`` and ``sense_before_precharge`` came with the repairs of the timer and output latch and were not run at the crossing corners. The timer, the output latch and the amplifiers that they exercise ran there inside ``pattern_short``, but a reset during a read and the race of the amplifiers against the precharge were not.

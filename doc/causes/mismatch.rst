Offset search undecided at ``fs_1v62_125c``
   In the 30-sample run of ``offset`` at ``fs_1v62_125c`` on commit ``6468b66``, samples 1, 19 and 27 stopped their search with no decision at step 7 or 9, when the bracket around the offset was 0.4 to 0.8 mV wide. The other 27 samples and every sample at the other four corners decided at each step. With the nfets slow, hot and at 1.62 V, the latch regenerates too slowly to bring an output below vdd/2 within the 1 ns that the bench leaves after ``sae`` from an input that small, so the amplifier is metastable there rather than broken. The bench prints no ``offset_mv`` for such a sample by design, so the corner is recorded as failed and took no part in the choice of corner. In the macro the amplifier sees at least 100 mV of split. A longer decision window in ``benches/offset.sp`` (the ``tran 2p 2n`` of each step) would make such samples rarer, and a search that ends at an undecided step once its bracket is below 1 mV would report them. Either change alters the bench that CI uses, so neither is made here.

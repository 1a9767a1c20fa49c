Offset search undecided at ``fs_1v62_125c`` in an earlier run
   In the 30-sample run of ``offset`` at ``fs_1v62_125c`` on commit ``6468b66``, samples 1, 19 and 27 stopped their search with no decision once the bracket around the offset was 0.4 to 0.8 mV wide, because the latch regenerates too slowly to resolve so small an input within the 1 ns after ``sae``. Such a sample printed no figure, so the corner was recorded as failed. The search now ends at an undecided step once its bracket is 2 mV wide or less and takes that split as the offset, and still fails at an earlier step (note "Offset search undecided at fs" in ``doc/design_notes.rst``).

Design failures
===============

Each failure met while designing the slice, with its cause and the fix that went in.

Bit cell pull-up too weak for write and restore at ss
  With a minimum 0.15 um main pull-up the write took 0.86 ns and the restore 1.07 ns at
  ss in the column test, limited by the pull-up charging the 9 to 12 fF Q node (twelve
  read gates, two write passes and four allocate passes hang on it). The pull-up went
  to 0.4 um, and the write pass (0.8 um) and restore pair (0.8 um) grew with it to keep
  the ratio chain at sf and fs, 1.01 V.

Long-channel checkpoint pull-up made the allocate slow
  A 0.5 um long checkpoint PMOS slowed the allocate of a 1 at ss. Its length is now
  0.2 um; the ratio against the main pull-down through the allocate pass is still wide.

Sense amplifier offset depended on the held RD value
  The first sense amplifier showed +26 mV of offset with nominal devices, because the
  load on the latch nodes changed with the value held in the output SR latch. The latch
  nodes now drive only the grounded NMOS of the SR latch, and the nominal offset is
  about 1 mV.

Sense amplifier offset sigma over budget
  With 0.3 um2 input devices the offset sigma over 20 seeds was 12.6 mV, over the 12 mV
  budget. The input pair is 1.6 um by 0.3 um (0.48 um2).

Controller write enable one cycle early
  With we registered at the same edge as re, alloc and restore, a group's writes were
  captured at the falling edge before its own reads and allocate, so an allocate would
  have copied its own group's writes. we now passes one more register, with WA and WD,
  so the slice captures it at the falling edge of the group's own read cycle.

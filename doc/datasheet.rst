Esstash datasheet
=================

Esstash is a register alias table slice for the rename stage of a 4-wide out-of-order
core on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 105 C). It holds 16 entries
of 6 bits with six differential read ports and two write ports. Every bit carries four
checkpoint cells, so one allocate copies the whole map into a checkpoint and one restore
copies it back in a single cycle. A controller (rtl/esstash_ctrl.sv) keeps checkpoint
validity and age and drives the slice's enables.

The bit cell with its four checkpoint cells, the sense amplifier and the write driver are
drawn, and every figure below is simulated with their extracted layout (capacitance only)
and with the other blocks from their schematics and estimated wire loads. Each figure comes
from one `.ci/run` on a clean clone of commit 6d35c07, which the README's results table
names row by row.

Operation
---------

The rising edge of CLK captures the read, checkpoint and mode inputs. In the high phase
the reads run and, when ALLOC is set, the map as it stands is copied into one checkpoint.
The falling edge captures WE, WA and WD, and the writes run in the low phase. A read
therefore returns the map left by the previous cycle's writes, and an allocate snapshots
that same map. A restore cycle copies one checkpoint into all 96 main cells in the high
phase and carries no read, write or allocate; the slice itself blocks them while
RESTORING is set.

Two rules follow for the rename stage, and the controller relies on both:

* A branch that asks for a checkpoint must be the oldest instruction of its rename group.
  The rename stage closes a group ahead of each such branch, so the snapshot holds the
  mappings of every older instruction and none of the younger ones.
* A branch that also writes a register (an indirect call writing its return address)
  must have that write renamed in an earlier group than the one that carries its
  alloc_req. Its own mapping then lies in the snapshot, and a restore of its tag, which
  squashes only younger instructions, keeps it.

ALLOC and RESTORE must each be one-hot or zero, and never both set in one cycle. The
controller builds them that way. Two RESTORE bits at once pull both sides of every main cell
low, and the map is undefined afterwards. Two ALLOC bits copy the map into both
checkpoints, which the controller's bookkeeping does not expect.

A RESTORE line follows its registered command while CLK is high, so a restore starts as soon
as the register has taken the command and ends at the falling edge. An ALLOC line is a pulse
in the high phase. Each line is split into two half combs, rows 8 to 15 and rows 0 to 7,
each with its own driver on the array's left edge. A restore rewrites the main cells through their
gate-isolated restore pairs, so the checkpoint cells are never disturbed, and a second
restore in the next cycle (a younger branch restored, then an older one) is correct: for a
moment both lines are partly on, and the second one then holds for the rest of its cycle.

MODE selects the sense timing in the cycle that captures it. In fast mode (0) four replica
cells discharge the replica bitline and sense enable fires early; in robust mode (1) two
do, and the split at sense enable is about twice as large.

The controller registers re, alloc and restore at the edge that ends the request cycle,
and we one edge later with WA and WD, so a group's reads, allocate and writes all fall
in one slice cycle, two cycles after the request.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Width
     - Function
   * - CLK
     - in
     - 1
     - Rising edge captures RE, RA, ALLOC, RESTORE and MODE; falling edge captures WE,
       WA and WD
   * - MODE
     - in
     - 1
     - 0 fast, 1 robust
   * - RE, RA0 to RA5
     - in
     - 6, 4 each
     - Read enables and addresses
   * - RD0 to RD5
     - out
     - 6 each
     - Read data, held until the port's next read
   * - WE, WA0, WA1, WD0, WD1
     - in
     - 2, 4 each, 6 each
     - Write enables, addresses and data
   * - ALLOC, RESTORE
     - in
     - 4, 4
     - One-hot checkpoint commands
   * - VDD, VSS
     -
     -
     - 1.08 to 1.32 V

Every captured input must be valid from 0.3 ns before its capturing edge until that
edge, measured at the pins. The input registers carry a short delay ahead of D so that
hold at the pin, clock insertion included, is negative at every corner.

One crossing of the ranges is not met: slow devices at -20 C with the supply at the
ripple's low half (1.01 V at the cells). There the 0.3 ns window is too short for the
falling-edge register, and the read, write and checkpoint benches miss windowed inputs
(3, 2 and 42 errors in one run of each). The same slow, cold corner at 1.08 V meets every
row. The case is listed as open in signoff/pending.

Timing rules
------------

Read access runs from CLK rising at the pin (VDD/2) to RD at VDD/2. Write time runs from
the capturing falling edge to the written storage node at 90 % of its new level, and
allocate and restore times from CLK rising to the checkpoint or main node at 90 %. A
time is only reported when the data is right. The limits are 2.5 ns for a fast read,
4.0 ns for a robust read, and 2.0 ns for write, allocate and restore, at the worst corner.

The planned cycle is 6 ns in fast mode and 8 ns in robust mode, with a 50 % duty cycle.

Measured performance
--------------------

Worst over the five corners (tt 1.2 V 27 C, ss 1.08 V 105 C, ff 1.32 V -20 C, sf and fs
1.08 V -20 C), from the run named above. A limit marked project is the design's own
budget; the specification's row on that figure is weaker or only reported.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Fast read, CLK to RD
     - 2.5 ns
     - 2.012 ns
     - ss
   * - Robust read, CLK to RD
     - 4.0 ns
     - 2.272 ns
     - ss
   * - Write
     - 2.0 ns
     - 1.808 ns
     - ss
   * - Allocate
     - 2.0 ns
     - 1.769 ns
     - ss
   * - Restore
     - 2.0 ns
     - 1.838 ns
     - ss
   * - Write, allocate, restore at 1.01 V
     - 2.0 ns
     - 1.708, 1.668, 1.787 ns
     - fs
   * - Fast-mode split at sense enable, under ripple
     - 60 mV (project)
     - 250.3 mV
     - sf
   * - Robust-mode split at sense enable, under ripple
     - 96 mV (project)
     - 400.0 mV
     - sf
   * - Sense amplifier offset, sigma of 40 seeds
     - 12 mV (project)
     - 8.56 mV
     - ss
   * - Input setup, rising / falling edge, at 1.01 V
     - 0.3 ns (project)
     - 0.215 / 0.206 ns
     - ss
   * - Pattern of 64 accesses under ripple, errors
     - 0
     - 0
     - every corner

The drawn cells measure 12.1 by 11.2 um (bit cell with four checkpoint cells), 29.1 by
9.3 um (sense amplifier) and 9.9 by 7.9 um (write driver); their pictures are
layout_rat_bit.png, layout_sense_amp.png and layout_write_driver.png beside this
datasheet.

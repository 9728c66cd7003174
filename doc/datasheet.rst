Esstash datasheet
=================

Esstash is a register alias table slice for the rename stage of a 4-wide out-of-order
core on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 105 C). It holds 16 entries
of 6 bits with six differential read ports and two write ports. Every bit carries four
checkpoint cells, so one allocate copies the whole map into a checkpoint and one restore
copies it back in a single cycle. A controller (rtl/esstash_ctrl.sv) keeps checkpoint
validity and age and drives the slice's enables.

The bit cell with its four checkpoint cells, the sense amplifier and the write driver are
drawn, and every transistor figure below is simulated with their extracted layout
(capacitance only) and with the other blocks from their schematics and estimated wire
loads. Energy and sense-error probability come from the behavioural model in model/,
whose parameters are block benches simulated at the same corner; the probability with every
port reading puts the split bench's splits into the model's equation. The results table at
the end names the source and the run of each figure.

Operation
---------

The read-side inputs (RE, RA, MODE, ALLOC and RESTORE) pass through latches that are
transparent while CLK is low and close at its rising edge, so the addresses are decoded
before the edge and the high phase runs the reads and, when ALLOC is set, copies the map as
it stands into one checkpoint. The write inputs (WE, WA and WD) are not captured: the
slice takes them from its pins, and the falling edge of CLK starts a write pulse that runs
the writes in the low phase. A read therefore returns the map left by the previous cycle's
writes, and an allocate snapshots that same map. A restore cycle copies one checkpoint
into all 96 main cells in the high phase and carries no read, write or allocate. The slice
itself holds every sense enable and the write pulse off in a restore cycle, whatever RE and
WE say, so no RD changes and nothing is written.

For example, in one cycle port 0 reads entry 15, checkpoint 2 is allocated and port 1
writes entry 15. RD0 returns the value written in an earlier cycle, checkpoint 2 holds
that same value, and the new value lands in the low phase. A restore of checkpoint 2
later brings back the value from before the write.

The ALLOC and RESTORE lines are gated by CKEN, a clock that rises about 0.44 ns after the
CLK pin at ss, later than the latest latch output, and falls two gate delays after CLK
falls, before the latches reopen. A line therefore fires once, for the high phase of the
cycle that captured its command, and the previous cycle's command never fires again at a
rising edge. Each line is split into two half combs, rows 8 to 15 and rows 0
to 7, each with its own driver on the array's left edge. A restore rewrites the main
cells through their gate-isolated restore pairs, so the checkpoint cells are never
disturbed, and a second restore in the next cycle (a younger branch restored, then an
older one) is correct.

Modes
-----

MODE selects the sense timing in the cycle that captures it. In fast mode (0) four
replica cells discharge the replica bitline and sense enable fires early. In robust mode
(1) two do, so sense enable waits longer and the split at sense enable is about 1.7 times
as large (split bench, whole slice), for about 0.25 ns more read access at ss (read bench,
port 0). The planned cycle is 6 ns in fast mode and 8 ns in robust mode, with a 50 % duty
cycle.

Controller
----------

The controller sits between the rename stage and the slice's enables. Addresses and data
go straight to the slice. Its read, allocate and restore enables are combinational from
its registered checkpoint state and the requests of the cycle, so a request made in
cycle N is captured by the slice at the rising edge that ends cycle N and acts in slice
cycle N+1, together with RA and MODE. The write enables are registered by the controller
at that edge and held, with WA and WD, which the rename stage registers, through slice
cycle N+1, whose low phase runs the write. A group's reads, allocate and writes therefore all fall in one
slice cycle.

An allocate takes the lowest free checkpoint and returns its tag on alloc_tag in the same
cycle. The controller keeps the age order of the live checkpoints. A restore frees its
checkpoint and every younger one, drops the group's reads, writes and allocate, and
asserts hold. When both write ports name one entry, port 1 (the younger instruction)
wins and we[0] is dropped. An illegal request is refused on its own and sets error, and
the legal requests of the same cycle still act. Illegal requests are an allocate while
full, a release or restore of a free tag, and a release and restore of one tag in the
same cycle (both are refused). An allocate is judged after a same-cycle restore has
masked it. full comes from the registered state, so an allocate in the same cycle as a
release is refused when all four checkpoints are live.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Function
   * - clk, rst_n
     - in
     - Slice clock; asynchronous reset frees every checkpoint
   * - re_in[5:0], we_in[1:0], wa0, wa1
     - in
     - Read and write enables and write addresses of the rename group
   * - alloc_req
     - in
     - The oldest instruction of the group is a branch that needs a checkpoint
   * - release_req, release_tag[1:0]
     - in
     - A branch resolved correctly; free its checkpoint
   * - restore_req, restore_tag[1:0]
     - in
     - A branch mispredicted; restore its checkpoint
   * - re[5:0], alloc[3:0], restore[3:0]
     - out
     - To the slice's RE, ALLOC and RESTORE, combinational; alloc and restore are one-hot
   * - we[1:0]
     - out
     - To the slice's WE, registered
   * - alloc_tag[1:0], full, hold, error
     - out
     - Tag given to the branch; no free checkpoint; the group was squashed by a restore;
       illegal request

The outputs are not gated by rst_n, so the rename stage must send no requests while
reset is asserted. The controller is checked by a cocotb testbench against a Python
reference model, cycle by cycle, and by a reset test in Icarus, and goes through the
stock OpenROAD flow with sg13g2_stdcell.

Rules for the rename stage
--------------------------

The controller relies on these rules, and the model's long random patterns follow them:

* A branch that asks for a checkpoint must be the oldest instruction of its rename group.
  The rename stage closes a group ahead of each such branch, so the snapshot holds the
  mappings of every older instruction and none of the younger ones.
* A branch that also writes a register (an indirect call writing its return address)
  must have that write renamed in an earlier group than the one that carries its
  alloc_req. Its own mapping then lies in the snapshot, and a restore of its tag, which
  squashes only younger instructions, keeps it.
* ALLOC and RESTORE must each be one-hot or zero, and never both set in one cycle. The
  controller builds them that way. Two RESTORE bits at once pull both sides of every main
  cell low, and the map is undefined afterwards. Two ALLOC bits copy the map into both
  checkpoints, which the controller's bookkeeping does not expect.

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
     - Rising edge closes the latches of RE, RA, ALLOC, RESTORE and MODE; falling edge
       starts the write pulse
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
     - Read data, held until the port's next read; load is one sg13g2_dfrbpq_1 D pin
       and 10 fF
   * - WE, WA0, WA1, WD0, WD1
     - in
     - 2, 4 each, 6 each
     - Write enables, addresses and data, taken without capture
   * - ALLOC, RESTORE
     - in
     - 4, 4
     - One-hot checkpoint commands
   * - VDD, VSS
     -
     -
     - 1.08 to 1.32 V

Input window
------------

Every read-side input (RE, RA, MODE, ALLOC and RESTORE) must be valid from 0.3 ns before
CLK rises until that edge, and every write input (WE, WA and WD) from 0.3 ns before CLK
falls until 0.25 ns before the next rising edge, by when the write pulse has ended. Both are
measured at the pins, at every corner, at the ripple's low half (1.01 V at ss, sf and fs)
and at ss, -20 C and 1.01 V. Outside its window an input may be anything. The latches
carry a short delay ahead of D, so that hold at the pin, clock insertion included, is
negative at every corner. The controller's flow holds its outputs to these windows at the
slice's pins, with the rename stage's requests arriving 3.0 ns into the 6 ns cycle and a
5 % derate at its slow and fast corners.

Timing
------

Read access runs from CLK rising at the pin (VDD/2) to RD at VDD/2. Write time runs from
CLK falling, which starts the write pulse, to the written storage node at 90 % of its new
level, and allocate and restore times from CLK rising to the checkpoint or main node at
90 %. A time is only reported when the data is right. The limits are 2.5 ns for a fast
read, 4.0 ns for a robust read, and 2.0 ns for write, allocate and restore, at the worst
corner.

The wordline enable WLEN rises two gate delays after the clock reaches the timing block,
later than the latest address and RE latch output, and passes each port's gate once, ahead
of its predecoders. The replica wordline is driven beside WLEN, so the replica trips about
0.13 ns before the real wordline rises at ss, and its trip ends WLEN: the wordline is on for
about 0.6 ns at ss and 0.37 ns at tt, the low bitline swings about 0.42 V at tt, and the
precharge restarts once a delayed copy of WLENB shows every wordline low. Each port's SAE
is a pulse of about 0.5 ns at ss, gated by that port's RE.

The fast read at ss spends its time as follows (model stages, from the model's block
benches at ss): clock and wordline enable 0.43 ns, port gate, predecode and wordline
0.51 ns, bitline development to sense enable 0.43 ns, sense 0.25 ns and output latch and
RD driver 0.15 ns, 1.77 ns in all against 1.79 ns on the transistors. Both are port 0's
read with ports 2 to 5 idle. The first read after a restore, a read of 0, took 1.734 ns at
ss against 1.730 ns for another read of 0.

No bench times a read of ports 2 to 5. With every port reading one entry, port 5's fast
split at sense enable at sf is 58.3 mV under the ripple and 66.5 to 88.7 mV with the
supply held at the ripple's low half (split bench), against 238.1 mV for port 0 in the read
bench, and a smaller split takes the sense amplifier longer to resolve. The 1.8 ns stretch
is therefore written as missed with all six ports reading, and the 2.5 ns limit is shown
for port 0 only.

.. image:: read_access.png

The bars are the read bench on transistors (port 0, ports 2 to 5 idle) and the marks the
model, at each corner.

Energy
------

The energy of one fast-mode cycle with all six read ports, both write ports and one
allocate is the sum of block energies, each the supply charge of a block bench at tt
times VDD, with the block counts written into the model's equations. Every data input and
every RD toggles in that cycle: the 24 read-address latches and the allocated
checkpoint's ALLOC latch each count the mean of a rising and a falling input, each read
decoder the mean of its two address directions, the write decoders see their address
change, and every written cell and every checkpoint cell flips. RE, MODE, RESTORE and the
other ALLOC latches hold. The sense amplifier's share includes the recharge of its latch
nodes through its bitlines after the read. The controller's share is an estimate from kit
flip-flop and gate benches.

The slice still misses its 14 pJ limit at 17.94 pJ, against the first design's 23.49 pJ.
The sense amplifiers and the write drivers are the next to be redesigned. The table gives
each block beside its share of the 13.5 pJ budget.

.. list-table::
   :header-rows: 1

   * - Block (tt, one fast cycle)
     - Energy
     - Budget
   * - Input latches and clock (39 latches)
     - 1.02 pJ
     - 2.0 pJ
   * - Read bitlines and precharge (36 columns)
     - 1.55 pJ
     - 1.5 pJ
   * - Sense amplifiers, output latches and latch-node recharge (36)
     - 4.37 pJ
     - 1.8 pJ
   * - RD loads (36)
     - 0.32 pJ
     - 0.33 pJ
   * - Read decoders and wordlines (6)
     - 2.41 pJ
     - 1.5 pJ
   * - Writes (12 drivers, bitlines and cells, 2 decoders)
     - 3.54 pJ
     - 2.3 pJ
   * - Allocate lines and 96 checkpoint flips
     - 2.12 pJ
     - 1.85 pJ
   * - Timing (WLEN, SAE, PCHB, CKEN and WWEN drivers, replica)
     - 1.96 pJ
     - 1.6 pJ
   * - Controller (estimate)
     - 0.65 pJ
     - 0.65 pJ
   * - Total
     - 17.94 pJ
     - 13.5 pJ

.. image:: energy.png

Sense-error probability
-----------------------

A read errs when the split at sense enable, less the sense amplifier's nominal offset, is
smaller than the offset and noise of that read:

    P = Q((split - \|offset mean\|) / sqrt(offset sigma^2 + noise sigma^2))

The offset sigma (8.16 mV at tt, 8.56 mV at ss) and nominal offset (-1.11 mV) are held
from the sa_offset bench's 40 fixed-seed runs. The noise is an estimate from ngspice
``.noise`` of the bitline pair at the moment the precharge lets go, because ngspice has no
periodic noise analysis. It is about 0.5 mV, small beside the offset. Under the ripple
the replica trips at a fixed share of the supply, so the model scales the split by the
supply averaged over the development window, and the worst phase puts the whole window
in the ripple's low half.

The model's split is that of its column bench, in which port 0 reads and the other ports
are idle. Its smallest fast-mode split at the worst phase is 230 mV (sf), which puts the
model's error probability near 10^-156, and a million random rename-stage accesses at each
corner, with the corner's probability, give no error, which bounds the model's error rate
at 3.0e-6 (95 %, one-sided). Both figures take every other port idle and do not hold with
every port reading.

With every port reading one entry and a checkpoint allocated, the split bench's smallest
splits under the ripple are 58.3 mV in fast mode and 96.9 mV in robust mode, both at sf.
The equation above, with the model's offset sigma and noise at sf (8.56 and 0.51 mV), gives
about 10^-11 and 10^-29 for one sense amplifier's read in that case. All four inputs are
figures of the run named under Results, and the two probabilities were computed from them
with the model's error-probability function; no bench prints them.

.. image:: split_phase.png

The split at sense enable on transistors, on the whole slice with every port reading and
checkpoint 3 allocated, in both modes, with a rising and a falling ripple edge placed at
the start, middle and end of the development window, at the corner where it is smallest.

.. image:: error_probability.png

The model's error probability against the split at sense enable, with the offset sigma
and noise of tt and ss; the dashed line is the project's 60 mV split budget.

Results
-------

All figures come from one `.ci/run` on a clean clone of commit 9a5b96b (98 minutes on
8 cores). Worst is over the five corners (tt 1.2 V 27 C, ss 1.08 V 105 C, ff 1.32 V
-20 C, sf and fs 1.08 V -20 C) unless a condition is named. Source says whether a figure
comes from the model, from a schematic bench or from a bench whose drawn cells are
extracted (the bit cell, sense amplifier and write driver are extracted in every slice
bench, the other blocks are schematics). A limit marked project is the design's own
budget. The read bench's figures are port 0's, with ports 2 to 5 idle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Fast read, CLK to RD, port 0, ports 2 to 5 idle
     - 2.5 ns (stretch 1.8 ns)
     - 1.792 ns
     - ss
     - extracted, read bench
   * - Fast-read stretch with all six ports reading
     - 1.8 ns
     - written as missed; no bench times ports 2 to 5
     -
     - none
   * - Robust read, CLK to RD, port 0, ports 2 to 5 idle
     - 4.0 ns
     - 2.043 ns
     - ss
     - extracted, read bench
   * - Write
     - 2.0 ns
     - 1.518 ns
     - ss
     - extracted, write bench
   * - Allocate
     - 2.0 ns
     - 1.481 ns
     - ss
     - extracted, checkpoint bench
   * - Restore
     - 2.0 ns
     - 1.746 ns
     - ss
     - extracted, checkpoint bench
   * - Write, allocate, restore at 1.01 V
     - 2.0 ns (project)
     - 1.448, 1.335, 1.714 ns
     - fs
     - extracted, write and checkpoint benches
   * - Read, write, checkpoint errors at 1.01 V and at ss, -20 C, 1.01 V
     - 0 (project)
     - 0
     - ss, sf, fs at 1.01 V; ss, -20 C
     - extracted, read, write and checkpoint benches
   * - Pattern of 64 accesses under ripple, errors
     - 0
     - 0
     - every corner
     - extracted, pattern bench with the controller's RTL
   * - Fast-mode split at sense enable, under ripple, whole slice, every port reading, a
       checkpoint allocated
     - 60 mV (project)
     - 58.3 mV (unmet)
     - sf
     - extracted, split bench
   * - Robust-mode split at sense enable, under ripple, whole slice, every port reading, a
       checkpoint allocated
     - 96 mV (project)
     - 96.9 mV
     - sf
     - extracted, split bench
   * - Fast-mode split, mean less 3 sigma of 20 seeds, ports 0 and 1 (2 to 5 idle)
     - 60 mV (project)
     - 205.3 mV
     - ss
     - extracted, split_phase bench
   * - Fast-mode split at sense enable, no ripple, port 0 (2 to 5 idle)
     - 200 mV (project)
     - 238.1 mV
     - sf
     - extracted, read bench
   * - Split margin, fast and robust, in offset sigmas, whole slice, every port reading
     - 5 and 8
     - 7.14 and 11.87
     -
     - extracted, split and sa_offset benches
   * - Fast-mode swing of the low bitline
     - 0.5 V at tt (project)
     - 0.433 V
     - tt
     - extracted, read bench
   * - Wordline above 10 % while PCHB is below 90 %
     - 0 ns (project)
     - 0 ns
     - every corner
     - extracted, read bench
   * - Unselected ALLOC or RESTORE line, highest level
     - 10 % of VDD (project)
     - 5.30 %
     - ff
     - extracted, checkpoint bench
   * - Write wordline off before the write inputs may change, margin
     - 0 ns (project)
     - 0.246 ns
     - ss, 1.01 V
     - extracted, write bench
   * - Sense amplifier offset, sigma of 40 seeds
     - 12 mV (project)
     - 8.55 mV
     - ss
     - extracted, sa_offset bench
   * - Input latch setup, at 1.01 V
     - 0.3 ns (project)
     - 0.127 ns
     - ss, 1.01 V
     - schematic, in_latch bench
   * - Input latch hold
     - 0 ns (project)
     - -0.042 ns
     - ff
     - schematic, in_latch bench
   * - Energy of one fast cycle
     - 14 pJ
     - 17.94 pJ (unmet)
     - tt
     - model, from block benches with the drawn cells extracted
   * - Model read access against transistors
     - 10 %
     - 1.43 %
     - ss
     - model and extracted read bench
   * - Sense-error probability, fast mode, worst ripple phase, port 0 alone (does not hold
       with every port reading)
     -
     - 10^-156
     - sf
     - model, noise from .noise (estimate)
   * - Sense-error probability, fast and robust, whole slice, every port reading
     -
     - about 10^-11 and 10^-29
     - sf
     - computed from the split bench's splits and the model's offset sigma and noise
   * - Long random patterns, errors in 10^6 accesses, model's probability (port 0 alone)
     -
     - 0 (bound 3.0e-6)
     - every corner
     - model
   * - Controller testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - RTL in Icarus
   * - Controller route violations, setup slack (slow), hold slack (fast)
     - 0, 0 ns, 0 ns
     - 0, 0.687 ns, 0.143 ns
     -
     - OpenROAD flow, sg13g2_stdcell, 5 % derate
   * - Controller core area
     -
     - 8,361 um2 (2,954 um2 of placed cells, 35 % used)
     -
     - OpenROAD flow

The drawn cells measure 12.1 by 11.2 um (bit cell with four checkpoint cells), 29.1 by
9.3 um (sense amplifier) and 9.9 by 7.9 um (write driver); their pictures are
layout_rat_bit.png, layout_sense_amp.png and layout_write_driver.png beside this
datasheet. The plots in this datasheet were drawn by doc/plots.py from the same run.

Design failures
===============

Each failure met while designing the slice, with its cause and the fix that went in.
The first four were seen in column test decks (one full cell, lumped neighbours, the
column periphery) that were run while the cells were sized and are not kept in the
repository; the others come from the benches named in each note, run with
`signoff sim` at the corner given.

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
  budget. The input pair is 1.6 um by 0.3 um (0.48 um2), and the sa_offset bench gives
  9.94 mV over its 40 seeds at tt.

Controller write enable one cycle early
  With we registered at the same edge as re, alloc and restore, a group's writes were
  captured at the falling edge before its own reads and allocate, so an allocate would
  have copied its own group's writes. we now passes one more register, with WA and WD,
  so the slice captures it at the falling edge of the group's own read cycle. This was
  found in the pattern generator's reference model and in Icarus, before any slice
  simulation.

Input register hold at the pin was positive
  With the plan's clock buffer (sg13g2_buf_8 driving the 39 rising-edge registers) the
  clock insertion was about 230 ps at tt, far more than the 60 to 100 ps the register
  was sized for, and the in_reg bench measured a hold of +61 ps at the pin. A longer
  delay ahead of D (two inverters at L = 0.45 um) made hold negative at every corner.

Long-channel delay ahead of D filtered the 0.3 ns input window
  The read, write and checkpoint benches drive each captured input valid only in the
  0.3 ns before its edge. With the two long-channel inverters the window reached the
  master latch as a slow, shrunken pulse, and at ss the master node (which drove a
  2 um inverter through a 0.5 um gate) had not settled before the gate closed; the
  registers took the value from outside the window. The delay is now four inverters
  (three at L = 0.27 um and a strong last one), the master has a 1 um gate and a light
  inverter, and the clock drivers are x16 so the register clocks have sharp edges. A
  window case was added to the in_reg bench as the row in_reg_window.

Write registers missed the input window at ss
  The falling-edge registers took CLK through a single sg13g2_inv_16, one stage shorter
  than the buffered clock of the rising-edge registers, so their insertion was shorter
  and at ss WD was taken from after the window. The inverted clock now runs through an
  sg13g2_inv_4 and an sg13g2_buf_16, so its insertion is a little longer than the
  buffered clock's.

Restore misses 2 ns at ss
  The checkpoint bench at ss measured 2.03 ns from CLK to the restored main node at 90 %,
  against 2.0 ns. The plan gave 0.25 ns to drive a checkpoint line and 0.4 ns to flip the
  cell; at ss the line takes 0.46 ns from CKEN to 50 % (220 fF of wire and 96 restore
  pairs of 2 x 0.8 um gates), and the cell takes about 0.9 ns, of which the last 0.4 ns
  is the opposite node rising through the 0.4 um main pull-up after the restore pair has
  pulled its side down. The register's clock-to-Q (0.30 ns) and CKEN's start (0.20 ns
  after it) make up the rest. Upsizing the line driver's last stage from 16/40 um to
  24/60 um gained 34 ps. Three cell sizings were tried. A 0.55 um pull-up alone cut the
  restore margin under mismatch at sf, 1.01 V to 2.5 sigma (102 mV mean, 40 mV sigma),
  so the restore data devices had to grow with it. A 0.5 um pull-up with 1.2 um restore
  data devices gave 2.015 ns at ss (allocate 1.78 ns), and a 0.6 um pull-up with 1.5 um
  devices gave 2.022 ns (allocate 1.82 ns), both with the restore margin above 14
  sigma. None closes the row, so the cell is back at its first sizing and the row is
  listed as open. The next step is on the line:
  drive RESTORE straight from the registered command, without waiting for CKEN, and
  split the comb so each driver sees half of it.

  That step closed it on the schematic. RESTORE now follows the registered command
  through a NAND2 with CLK and one inverter, and each checkpoint line is two half combs
  of 48 cells with a driver each. In scratch copies of the checkpoint deck at ss the
  restore went from 2.03 to 1.62 ns and the allocate (now a NAND3 and one inverter) from
  1.72 to 1.56 ns, and at fs and sf with 1.01 V the restore was 1.54 ns. A larger
  NAND2 or a larger last inverter was slower, because the register's Q then drives more.

RESTORE lines driven at power-up
  With RESTORE following the register alone, the restore registers came up holding
  several bits in the operating point of the extracted checkpoint deck at ss, so every
  RESTORE line was on from time zero, both sides of every main cell were pulled low and
  the cells resolved at random before the first clock (2 errors). The NAND2 with CLK keeps
  the lines off until the first rising edge. The checkpoint and split benches now start
  their command registers from a defined previous cycle (an .ic on each slave node),
  because a first edge can still fire an unknown command for one clock-to-Q.

Split bench read a different cycle from the read bench
  The split bench started from the operating point, and its registers came up holding a
  restore and robust mode, so RESTORING blocked the wordline until about 1 ns after the
  edge; its clock pin also had the weak data pin driver. Its addresses were constant, so
  the predecoders never switched. In that state it printed 334 mV at ss while the read
  bench gave 202 mV for the same fast read. The bench now has the read bench's clock
  driver, and its registers start from the previous cycle's complement addresses, so
  every predecoder switches: a single run at ss (1.02 V, no ripple edge in the window)
  then gave 188 to 234 mV.

Wordline waits for its address
  Sharpening the WLENP edge (9 um in its PMOS stack) moved WLEN 0.09 ns earlier at ss,
  but the wordline of a newly addressed row then waits for the predecoder (register Q at
  0.50 ns, predecoder output at 0.78 ns), while the replica wordline, taken from WLENP,
  does not. Sense enable moved 0.09 ns earlier and the fast read 0.08 ns, but the split of
  a read that switches its address fell from 280 to 202 mV (read bench at ss, scratch
  copies). That still leaves more than three times the 60 mV budget, so the change
  stays, and the split bench and the read bench's split row now measure such a read.

Extraction slowed the bit cell's flips
  With the first drawn cell (12.1 by 9.74 um) in every bench, Q and QB carried 12.2 fF of
  wire each, 4.2 fF of it between them, and the restore went to 2.28 ns, the write to
  2.03 ns and the allocate to 1.83 ns at ss (`signoff sim signoff/esstash.toml
  checkpoint --corner ss` and `write --corner ss`). The lumped checkpoint lines had also
  counted the lumped cells' wire twice, since those cells are the extracted cell too.
  The main pull-up went to 0.6 um, the restore data devices to 1.2 um and the restore
  devices to 1.6 um, the Q and QB buses were spread, and the horizontal lines were spread
  over a taller cell (12.1 by 11.2 um). The same runs now give 1.80 ns restore, 1.80 ns
  allocate and 1.85 ns write at ss; the ratio margins stay above 0.24 V at sf and fs,
  1.01 V.

KLU moved bit-cell fight samples
  With `.option klu` on every bench, three of the 30 allocate-flip samples of the bitcell
  bench at sf, 1.01 V fell from about 0.29 V to 0.09 to 0.12 V, so the sigma went from
  16 mV to 59 mV, although the nominal run and the read bench's figures were identical
  with and without it. The DC fights settle on another solution with the other solver.
  KLU is used only where a transient's figures were compared with and without it.

Isolation fault does not slow the latch
  The plan aimed the isolation fault at the sense amplifier's resolution time, assuming
  the latch would have to pull a 45 fF bitline. With the PMOS isolation gates tied to VSS
  the falling latch node leaves its bitline once it drops below the PMOS threshold, and
  resolution at ss went from 0.30 to 0.28 ns; the fast read and the offset were
  unchanged (read bench at ss on the patched copy). What the fault does is pull the high
  bitline down while the latch regenerates, to 96.5 % of VDD against 100.5 % clean, so
  the fault is aimed at a row on that level instead.

Bitline faster than the plan's sensing budget
  One read stack discharges a bitline at about 2.2 mV/ps at tt, so VDD/8 develops in
  about 70 ps, shorter than any path from the replica trip to sense enable. The replica
  wordline is driven from the wordline-enable pre-driver to win back the decoder's two
  stages, but the split at sense enable is still 1.3 to 2 times the VDD/8 and VDD/4
  targets. The access time pays for it; the split rows gain margin.

Pattern bench over its CPU budget
  The plan budgeted the pattern bench at 30 minutes a corner and gave it a 45-minute
  limit. The slice as built has about 6,700 MOS (61 input registers of 32 devices, eight
  decoders of 200, 22 bit cells and 36 sense amplifiers make most of it), and ngspice
  spends about 90 ms an iteration on it. A plain ngspice run of a copy of the deck cut to
  its first 30 ns at tt took
  4,881 iterations and 619 s, and the whole pattern at tt had not finished when the
  45-minute limit stopped it. Looser tolerances (reltol 3e-3 and a 100 ps step limit)
  saved only 16 % in the same profile, so the bench keeps the project's tolerances and
  its limit is 90 minutes. Shrinking the input register towards the planned 20 devices
  is the next saving.

Benches too slow at the planned tolerances
  The first read bench ran with method=gear and reltol=1e-4. In plain ngspice runs of a
  copy of its deck cut to 6 ns at tt, that took 240 s and 9,569 iterations; trapezoidal
  integration with reltol=2e-3, vntol=1e-5 and a 50 ps step took 61 s for the same span, and the gear settings with reltol=1e-3 took
  102 s. No bench has stopped with 'timestep too small' at the looser settings, so they
  are the project's simulator options for every bench.

Sense amplifier offset at ss was a deadband
  The 11.6 mV offset at ss with nominal devices was no device offset. At ss the latch
  regenerates slowly from its balance point (a time constant of 50 to 85 ps), so splits
  under about 10 mV were still unresolved when SAE fell and RD kept its preset; the
  output latch, gated straight from SA and SAB, also loaded them according to RD, and
  the old bench left 3 to 9 mV of the preset read on the lines. Nine latch sizings all
  stayed at 50 to 65 ps, so FIRE is now held about 0.7 ns after SAE by a weak pull-up, SA
  and SAB are buffered into a NOR latch, and the bench precharges the lines between its
  two reads. The nominal offset is 0.2 mV or less with either preset at every corner
  (`signoff sim signoff/esstash.toml sa_offset --samples 0` on the schematic).

Sense amplifier output stage took 0.3 ns
  Low-threshold inverters took 300 to 370 ps from the latch node to RD at ss, and
  differential detectors 170 to 290 ps. The buffered stage (2.0 and 0.8 um inverters)
  takes 57 to 74 ps (scratch copies of the read deck at ss).

Drawn sense amplifier showed 16.6 mV of offset
  In the first layout SAB ran beside EN for 17 um (3.3 fF against 0.16 fF on SA), and the
  extracted offset at tt was -16.6 mV; the sensitivity is about 20 mV per fF of
  imbalance. SA and SAB now each run between EN lines, in a mirrored latch block, and
  the extracted nominal offset is -0.6 to -1.1 mV at every corner.

Layout rules that Magic's own rules missed
  The kit's KLayout deck found what Magic's rules did not: Metal1 pads around Via1 need
  0.01 um (V1.c), a top-cell Metal1 pad needs 0.09 um2 of its own area even on a
  generator's strip (M1.d), poly contacts beside gates left 0.04 um notches (Gat.b), and
  unequal device widths on one diffusion at the tightest gate pitch broke Gat.d and
  Cnt.b. Each was fixed in the layout scripts (`signoff run signoff/esstash_drawn.toml
  --only drc`).

Previous row's wordline fired at ss, 1.01 V
  With WLEN sharpened (a 4 um D1B inverter and 9 um in the WLENP stack) the read bench at
  ss, 1.01 V gave one error: the address register, whose input arrives only 0.3 ns before
  the edge, took 0.74 ns from the clock pin, so the old row's predecoder output was still
  high when WLEN rose, the previous row's wordline pulsed to 1.0 V, both bitlines fell
  and the split at sense enable was -55 mV. D1B is back at 2 um: the pulse is 0.17 V, the
  split 202 mV, and the fast read at ss 1.77 ns with all three cells extracted (scratch
  copies of the read deck at ss, 1.01 and 1.08 V). WLEN still has no replica of the
  address path, so its margin over the slowest address is set by sizes, not by tracking.

Operating point failed with the new input register
  With the 28-device register, ngspice's operating point failed at sf (gmin and source
  stepping both gave up) and the read bench printed nothing; with the first register it
  converged. Sixty bistable latches that the solver must settle at once were the cause,
  and an operating point with only one of the two registers swapped in located it. A
  10 Gohm shunt from every node to ground (rshunt, 0.1 nA at 1 V) lets it converge at
  every condition tried, and the bitcell bench's 30 samples at sf and fs moved by under
  0.1 mV with it.

Crossed corners
  Each block's shortest bench was run once, outside CI, with `signoff sim` on a scratch
  configuration that adds two corners with the passives opposite to the devices (ss with
  res, cap and hbt bcs, and ff with wcs), and at ss with -20 C and at ff with 105 C and
  1.08 V: in_reg, sa_offset and bitcell (nominal), read, write, checkpoint, and the write
  driver's bench on its extraction. Every row met at those four conditions. The same runs
  also ran the 1.01 V rows' condition, and at ss, -20 C and 1.01 V the windowed inputs
  are missed (read 3 errors, checkpoint 42, write 2, and one window error in the
  falling-edge register). That case is listed as open. Run again with `signoff sim` at
  ss with --at vdd=1.01 and --at temp=-20, read, write and checkpoint on commit 2d2af5a
  gave read 3 errors, checkpoint 28 and write 0, and in_reg on commit 7817792 (the same
  register and bench) still misses the falling-edge window once, although its setup
  search there gives 0.207 ns and its hold -0.112 ns. The setup and hold searches each
  hold the other side of the data long, so a 0.3 ns pulse that the register's delay
  ahead of D narrows at slow, cold, low-supply conditions is the likely cause; it was
  not examined further. The energy revision's latches close the case: the in_latch rows and the
  read, write and checkpoint error rows all hold at ss, -20 C and 1.01 V (CI run on
  commit 25fe45b).

Replica fault no longer caught after the wordline change
  The split row at sense enable was first set at 150 mV, when the doubled replica gave
  97 mV at ss. The larger wordline drivers (9 um) that brought the fast read under 1.8 ns
  start the cells earlier against the replica, and both splits grew: the clean extracted
  design gives 242 (sf) to 315 mV (ff), the doubled replica 159 (sf) to 220 mV (ff), so
  at 150 mV the fault went uncaught in a faults-only run of that circuit; CI on commit
  f4b39e8 did not get that far, because the patch's context still named the replica's
  old 49 fF load and the patch did not apply. The
  row is now 200 mV, about 40 mV under the clean worst corner, and the doubled replica
  fails it at sf, ss, fs and tt (`signoff run signoff/esstash.toml --only faults`, and the
  CI run on commit 5f24d81). The doubled replica's 159 mV without ripple is far over
  5 sigma of offset, so it would likely still read right; its split under ripple was
  not run. The row guards the timing's set point, not the function. With the wordline
  enable's wait of the next note, the clean design gives 258 mV at sf and the doubled
  replica 179 mV at sf and 190 mV at ss (CI run on commit 6d35c07).

Previous row's wordline fired again at ss, 1.01 V
  Reading the read bench's waveforms at ss and 1.01 V after the CI run on commit 5f24d81
  showed the race of the note above in the third cycle (row 14 to row 15, RA0 rising):
  the address register's output crossed VDD/2 0.73 ns after CLK at the pin, WLEN 0.12 ns
  later, so row 14's wordline rose to 1.03 V before row 15's, both bitlines fell, and the
  split at sense enable was 9.3 mV. The bench still counted no error, because the nominal
  sense amplifier has almost no offset; with 8.6 mV of offset sigma it would fail often.
  No row saw it: split_sae_fast runs only at the five corners. WLEN now waits through
  D1W, a 0.3 um inverter and a plain one (about 0.29 ns at ss, 1.01 V); the wrong row's
  pulse is 2 mV and the split 253 mV there (scratch copies of the read deck with delays
  of 0.12, 0.29 and 0.43 ns gave pulses of 44, 2 and 1 mV). CKEN and WWEN do not move.
  The fast read at ss rises from 1.77 to 2.01 ns (`signoff sim` of the read bench at ss,
  extracted cells), so the 1.8 ns stretch row is missed again. A project row,
  split_sae_fast_low_supply, now holds the split at 150 mV or more at ss, sf and fs with
  1.01 V. The same reading of the write bench found the previous write row's wordline at
  0.50 V while row 15 is written at ss, 1.01 V (WWEN does not wait either); a scratch copy
  with a real cell in row 14 holding the opposite data saw it move by 7 mV and keep its
  value. WWEN was not delayed, because the write row at ss has 0.16 ns of margin; the
  write bench has no real cell in row 14, so it cannot see a disturbance there.


Read and split benches loaded WLEN with two decoders of six
  The model's front bench carries all six read decoders on WLEN, and its fast split at
  sense enable came out about 25 % under the read bench's (194 against 258 mV at sf).
  The read and split benches held only the decoders of ports 0 and 1, so WLEN, which
  drives all six in the slice, rose early: with the other four added (one idle
  instance, m=4) the wordline came 70 ps later at tt while SAE stayed, and
  split_sae_fast fell to 195.1 mV at sf, under its 200 mV row. The WLEN driver grew
  (MNWL1 from 3 to 6 um, MPWL2 from 24 to 40 um). With the full load the split is
  217.3 mV at sf and the fast read 2.041 ns at ss (`signoff sim` of the read bench at
  every corner, extracted cells); the split under ripple at sf fell from 250.3 to
  207.9 mV (`signoff sim` of the split bench at sf). The doubled replica of the planted
  fault still fails the 200 mV row, at 133.9 mV at fs (CI run on commit 2d2af5a).

Read bench's operating point failed at tt
  After the WLEN driver change the read deck's operating point at tt failed gmin and
  source stepping. ngspice then starts from a transient operating point, and there the
  digital stimulus stayed at X through the whole run: CLK at the pin sat at 0.03 V and
  the bench counted 6 read errors and measured nothing. Source stepping had rescued the
  same deck before the change, so the margin was thin all along. The read bench now
  starts with uic, from the supply on and every node at 0 but the two stored cells, and
  its untimed first cycle powers the registers and the timing block up. Its figures at
  ss and sf moved by less than 0.1 ps and 0.1 mV.

Cycle energy over its limit
  The model's first run gave 25.06 pJ at tt for one fast cycle with every port and one
  allocate, against 14 pJ (the plan's estimate was 9.2 pJ). Reading the block benches'
  waveforms at tt showed three causes that a sizing change could reach, and each was
  tried on a copy of the design (model at tt, read bench at ss and tt):

  1. The sense amplifier's RD pull-up fought MONZ on every falling RD (122 fC, 147 fJ a
     read, peaking at 644 uA), because it stayed on until HOLDB rose. A series PMOS
     gated by ZERO (MOPZ, 2.4 um, with MOP at 2.4 um) now opens the pull-up first, in
     the schematic and the layout alike (DRC and LVS clean, offset sigma 8.55 mV at ss).
     The sense amplifiers went from 5.89 to 3.32 pJ and the model from 25.06 to
     22.56 pJ; RD rises 33 ps later and the fast read at ss is 2.073 ns. Kept.
  2. Smaller clock devices in the 61 input registers (local clock inverters 0.6/0.3 um,
     slave gate 0.6 um) took the registers and clock from 5.25 to 4.75 pJ (24.57 pJ in
     all) and kept the in_reg rows at ss and tt, but setup at ss grew from 0.187 to
     0.200 ns, in the window that already fails at ss, -20 C and 1.01 V. Not kept.
  3. A stronger DONE path in the timing block ended WLEN 0.10 ns sooner after sense
     enable and kept every read row. It saves 0.34 pJ of bitline energy once the
     model's column bench ends WLEN as late as the timing block does. Not kept, for so
     small a gain in a change to the timing block.

  The same reading found the model's column bench ending WLEN at sense enable, 0.22 ns
  before the timing block does at tt; it now follows the timing block, which adds
  0.84 pJ of bitline energy. Two smaller biases remain, both pessimistic: a changing
  register is counted with Q rising (92 fJ against 50 fJ falling, about 0.95 pJ in all),
  and the write enable's AND gate once a bit instead of once a port (about 0.2 pJ). The
  controller's share assumes 20 flip-flops and 60 gates, while the flow's synthesis
  gives 18 flip-flops and 166 gates, about 0.15 pJ more; it was left as it is.
  With attempt 1 the model gives 23.49 pJ at tt (`signoff sim` of the model bench at
  tt): read bitlines 3.59, sense amplifiers 3.32, RD loads 0.33, read decoders 2.18,
  writes 3.40, allocate 1.85, registers and clock 5.25, timing 2.92 and controller
  0.65 pJ. Resizing cannot close the remaining 9.5 pJ, because nearly every block costs
  two to six times its planned share. The limit would take block redesigns, several of
  them in drawn cells: a wordline ended by the replica itself with about 0.2 V of
  bitline swing (about 2.5 pJ), registers near 40 fJ a change without their hold chain
  (about 2 pJ), sense amplifiers near 50 fJ a read (about 1.5 pJ), a write that neither
  recharges a full-swing bitline nor fights the flipping cell (about 1.5 pJ) and
  decoders that do not switch their predecode lines on every port (about 1 pJ). Even
  then 14 pJ is marginal. The row stays unmet, listed in signoff/pending.

Energy revision: an idle port sensed when its RE latch reopened
  The first cut of the revised timing block held each port's SAE high from the replica
  trip until CLK fell. At the falling edge the RE latches open again and pass the next
  cycle's input, and SAEC fell two stages after CLK while RE0 rose at the same time, so
  SAE0 pulsed for 0.3 ns in a cycle where port 0 was idle, its sense amplifiers fired on
  equal bitlines and RD0 flipped (read bench at ss, cycle 10, scratch copy). SAE is now a
  pulse of about 0.5 ns at ss (DONE delayed, ended by a longer copy of DONE), so it ends
  well before CLK falls, and CLK straight from the block's input also ends it.

Energy revision: every read waited for the OR of the RESTORE latches
  With WLEN held off by RESTORING, every read whose RESTORE inputs were high outside their
  window (the benches drive every input that way) waited for the RESTORE latches to fall
  and for the two-stage OR in the checkpoint drivers: RESTORING fell 0.41 ns after the
  CLK pin and WLEN rose at 0.69 ns at ss, and the fast read was 2.05 ns (scratch copies of
  the read deck at ss). A stronger pull-down on RESTORING moved nothing, because the NOR
  stage was the slow one. The restore cycle is now held off at SAE instead (RESTORING
  holds SWB low, so no port senses), and WLEN is gated by CK, two stages after CLK: WLEN
  at 0.42 ns, fast read 1.79 ns at ss (`signoff sim` of the read bench at every corner).
  A WLEN pulse in a restore cycle only runs the replica, because the controller keeps RE
  low and the port gates hold every wordline.

Energy revision: the write pulse outlived the write inputs
  The first write-pulse delay chain (four inverters at L = 1 um) was so slow at ss that
  WWEN ended only when CLK rose again, 3.36 ns after the falling edge. The write inputs
  change 0.25 ns before that edge, so the wordline of the next, wrong address came on
  with the pulse still high and wrote the wrong row (write bench at ss, scratch copy).
  The chain now has four inverters at L = 0.5 um and one at 0.3 um, WWEN lasts 1.25 ns at
  ss, and rows write_pulse_end and write_pulse_end_low_supply hold the wordline off before
  the inputs may change (0.26 ns of margin at ss, 1.01 V).

Energy revision: the high-line window ended inside the equaliser's dip
  The sense_high_line measurement ended at PCHB crossing VDD/2. With the precharge now
  restarting about 0.1 ns after the wordline falls, that point lies inside the
  equalisation, whose dip took the high line to 97.4 % at ss although the sense
  amplifier had long resolved (read bench at ss, scratch copy). The window now ends at
  the start of the precharge, PCHB through 90 % of VDD; the isolation fault still takes
  the line to 94.9 % at ff.

Energy revision: robust reads pull the high line through the neighbouring ports
  Measured on the robust reads too, the high line fell to 97.3 % at ss in cycle 7, where
  port 1 reads the same entry as port 0: the drawn cell puts each port's complement
  bitline between the true bitlines of two other ports, and the read bench's two full
  cells couple them by about 3 fF. Cross-coupled PMOS keepers in the precharge were tried
  and did not help at ss (the low line never falls far enough to turn them on), so they
  were taken out. sense_high_line is held, as before, on the fast reads (99.3 % or more),
  and the robust reads are printed apart. The whole column's coupling is much worse; see
  R3-1 in the design review and the bitline-coupling item in signoff/pending.

Energy revision: the latch's first cuts missed the window at ss, 1.01 V
  A latch whose keeper was fed from Q failed the window at ss, 1.01 V at both
  temperatures, because Q's 20 fF settled too late for the keeper (settle 0.31 to
  0.34 ns), and a 16-MOS latch with one delay inverter and Q driven straight from the
  latch node failed it at ss, -20 C, 1.01 V. The kept latch has 18 MOS: two delay stages,
  a transmission gate, an inverter that feeds the clocked keeper and a separate Q driver;
  setup is 0.127 ns and settle 0.216 ns at ss, 1.01 V.

Energy revision: six decoder stages miss the planned wordline time
  The plan gave 0.33 ns from WLEN to the wordline at ss. With the port gate and the gated
  predecoders the path has six inverting stages, and a sizing search (two-finger devices
  took 45 ps off) stopped at 0.47 ns; an oversized version still took 0.41 ns at twice the
  energy. The read timeline carries 0.47 ns, and moving WLEN two stages earlier (above)
  makes up for it.

Energy revision: the model charged the latch-node recharge to the bitlines
  In the model's column bench the precharge supply drew 71 fJ a read at tt, but a read
  bitline swinging 0.42 V takes about 40 fJ: the other 31 fJ recharge the sense
  amplifier's latch nodes through the isolation devices when FIRE falls, after the read.
  A bare column (bitlines and precharge without a sense amplifier) now gives the
  bitlines' own share, and the difference is counted with the sense amplifiers, as the
  energy budget does. The column bench also takes the SAE pulse width from the front bench
  now; it had held SAE until CLK fell.

Energy revision: an ALLOC edge lifted a floating read bitline
  With all six ports reading an entry that holds 1 and checkpoint 3 allocated in the same
  cycle, port 5's fast split at sense enable on the whole slice was 21.9 mV at sf with the
  supply at the ripple's low half, against 68.6 mV with checkpoint 0 allocated, and 14.6 mV
  at the ripple's worst phase (split bench on the cell before this fix, run at tt and sf).
  ALLOC[3] reached its gates through a 1.6 um Metal2 column 0.51 um from RBLB[5] (0.31 fF
  a cell), and the ALLOC lines rise after the precharge lets go, so the line lifted port 5's
  falling bitline before the wordline opened. ALLOC[0] did the same to RBL[0] (0.41 fF), and
  the RESTORE columns were longer still. The read and split benches read ports 0 and 1 only
  and allocated checkpoint 0 only, so neither saw it. Each ALLOC and RESTORE line now has a
  Metal3 track beside its gate contact and reaches it through one via pad in the widest gap
  between read bitlines. The pad cannot shrink below the Metal2 area rule and every place it
  can reach lies between two read bitlines, so 0.06 to 0.13 fF a cell remains on an ALLOC
  line's nearest bitline, and checkpoint 3 still takes 11 to 12 mV off port 5's split.
  Releasing the precharge after the ALLOC edge was weighed and left, because at ss the line
  reaches 90 % only 48 ps before the wordline starts, so every read would wait for it. The
  split bench now reads every port on the whole slice with each checkpoint allocated.

Documents: figures of benches with ports 2 to 5 idle stood as the macro's
  The read bench times port 0 and measures its split with ports 0 and 1 reading and ports
  2 to 5 idle, the split_phase circuit reads the same two ports, and the model's column
  bench reads port 0 alone. The README and the datasheet gave their read access ("every
  fast read"), the 1.8 ns stretch as met, the two-port splits and the model's
  sense-error probability (near 10^-156, with its million-access bound) without saying so.
  On the whole slice with every port reading, port 5's fast split at sf is 58.3 mV under
  the ripple against 238.1 mV for port 0 in the read bench (CI run on 9a5b96b). Each
  figure now names the ports it was measured with; the stretch is written as missed with
  all six ports reading, and a read bench that times every port is listed in
  signoff/pending as not built. The datasheet also gives the probability that the split
  bench's splits put into the model's equation, about 10^-11 in fast mode at sf.

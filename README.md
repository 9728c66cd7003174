# Esstash

Esstash is a checkpointed register alias table slice for the rename stage of a 4-wide
out-of-order core, designed at transistor level on IHP SG13G2 (sg13_lv, 1.08 to 1.32 V,
-20 to 105 C). It holds 16 entries of 6 bits with six differential read ports and two
write ports, and every bit carries four checkpoint cells beside its main cell. One
allocate copies the whole map into a checkpoint and one restore copies it back in a single
cycle. The restore is gate-isolated: the checkpoint nodes only drive the gates of a
pull-down pair that writes the main cell, so a restore can never disturb a checkpoint and
the checkpoint cells stay minimum. A SystemVerilog controller keeps checkpoint validity
and age and drives the slice's enables.

```
            RA0..RA5  RE  MODE  ALLOC  RESTORE          WA0 WA1  WE  WD0 WD1
               |      |    |      |       |                |      |     |
   CLK --+--[in_latch, CLK low]---+-------+         (from the pins)
         |     |      |    |      |       |                |      |     |
         |  6 x row_decoder   timing   ckpt_driver    2 x row_decoder   |
         |   (read RWL)      (replica,  (ALLOC/RESTORE  (write WWL)     |
         |        |          WLEN, SAE,  lines gated by      |          |
         |        |          PCHB, CKEN) CKEN, RESTORING)    |          |
         |        v            |  |          |               v          |
         |   +-----------------+--+----------+---------------------+    |
         |   |  16 x 6 rat_bit array: main cell, 6 read stacks a   |    |
         |   |  side, 2 write passes, 4 checkpoint cells a bit     |    |
         |   +-------------------------------+---------------------+    |
         |                                   |                          |
         |   precharge + sense_amp (one SAE a port, gated by RE)  write_driver
         |                  |
         +---------------  RD0..RD5
```

The slice is spice/esstash_slice.spice. It is simulated as its critical row (entry 15) and
critical column (bit 5) in full transistors, with every other cell as the devices it
hangs on a simulated line and the 75 cells outside both as two lumped cells, one on each
half of the checkpoint comb. The leaf blocks are xschem schematics in xschem/. The bit
cell with its four checkpoint cells, the sense amplifier and the write driver are also
drawn in Magic by the scripts in layout/, and every bench simulates their extraction
(capacitance only); the lumped cells carry the line capacitance of the drawn cell. The
datasheet in doc/ describes operation, pins and timing rules.

| Drawn cell | Width by height | Layout |
| --- | --- | --- |
| rat_bit (72 MOS) | 12.1 by 11.2 um | doc/layout_rat_bit.png |
| sense_amp (30 MOS and dummies) | 29.1 by 9.3 um | doc/layout_sense_amp.png |
| write_driver (16 MOS) | 9.9 by 7.9 um | doc/layout_write_driver.png |

## Building and testing

`make` netlists every schematic with xschem, draws the three cells with Magic into
build/layout/, and compiles the controller and the pattern ROM for Icarus; `make plots`
redraws the layout pictures in doc/ with KLayout (PYTHON_EXE must name a Python with the
klayout module); `make sim` runs the 64-access pattern at the typical corner; `make
split-sweep` runs the split bench with its ripple edge in 0.1 ns steps at one corner
(CORNER=ss unless given), longer than CI's three edge positions; `make test`
runs the pytest suite and `signoff run` on each configuration in signoff/. `.ci/run` does
all of this from a clean clone and prints signoff/pending.

The controller and the model have targets of their own. `make controller` runs the
controller's cocotb testbench and reset test in Icarus, `make flow` takes the controller
through the stock OpenROAD flow into build/flow/, `make model` characterises the model at
tt (block benches and one transistor read), and `make patterns` then runs a million
random rename-stage accesses through it. `python3 doc/plots.py SPEC --label RUN` draws the
datasheet's plots from a signoff run's spec folder (it needs matplotlib).

The project needs `signoff`, the sign-off tool installed on the machine. It runs the
benches at every corner with the kit's models and holds each figure to the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
CI prints.

## Results

All figures come from one `.ci/run` on a clean clone of commit 9a5b96b, which ran
`signoff run` on signoff/esstash.toml and then on signoff/esstash_drawn.toml. In both,
the bit cell, the sense amplifier and the write driver are simulated from their drawn
and extracted layout (capacitance only); every other block is simulated from its
schematic with estimated wire loads. Energy and the model's read access come from the
model (block benches at the corner), and the controller's figures from its RTL and its
OpenROAD flow. Worst is the worst value over the corners (tt 1.2 V 27 C, ss 1.08 V 105 C,
ff 1.32 V -20 C, sf and fs 1.08 V -20 C), or over the conditions named, and each row's
bench is named beside it. The slice's verdict was SIGNOFF OPEN, with the energy row and
the project's split_fast_budget unmet and listed in signoff/pending; the drawn cells'
verdict was SIGNOFF PASS. The later commits change the documents, plots, comments, the
rows' descriptions and signoff/pending only; a `.ci/run` on a clean clone of 4eddc30 gave
the same figure in every row and took about 105 minutes.

The split rows, their two sigma goals and the two split budgets come from the split bench
on the whole slice, with every port reading one entry while a checkpoint is allocated. The
read rows and every other split figure below come from the read bench, in which ports 0
and 1 read and ports 2 to 5 are idle, and are port 0's; split_fast_mismatch comes from the
same two-port circuit. No bench times a read of ports 2 to 5 (see signoff/pending below).

| Row | Limit | Worst | Where | Bench | Status |
| --- | --- | --- | --- | --- | --- |
| read_fast (CLK to RD, fast mode, port 0 of the read bench, ports 2 to 5 idle) | at most 2.5 ns | 1.792 ns | ss | read | met |
| read_fast_stretch (port 0, ports 2 to 5 idle) | at most 1.8 ns | 1.792 ns | ss | read | met for port 0 only; missed with all six ports reading, pending |
| read_robust (port 0, ports 2 to 5 idle) | at most 4.0 ns | 2.043 ns | ss | read | met |
| write (CLK falling to cell at 90 %) | at most 2.0 ns | 1.518 ns | ss | write | met |
| allocate | at most 2.0 ns | 1.481 ns | ss | checkpoint | met |
| restore | at most 2.0 ns | 1.746 ns | ss | checkpoint | met |
| function_tt (pattern errors) | 0 | 0 | tt | pattern | met |
| function (pattern errors) | 0 | 0 | every corner | pattern | met |
| split_fast (whole slice, every port reading, a checkpoint allocated) | at least 0 mV | 58.3 mV | sf | split | met |
| split_robust (whole slice, every port reading, a checkpoint allocated) | at least 0 mV | 96.9 mV | sf | split | met |
| sa_offset (sigma of 40 seeds) | reported | 8.16 mV | tt | sa_offset | measured |
| goal split_fast_sigmas (whole slice, every port reading) | at least 5 | 7.14 | | split, sa_offset | met |
| goal split_robust_sigmas (whole slice, every port reading) | at least 8 | 11.87 | | split, sa_offset | met |
| energy (model, one fast cycle, every port, one allocate) | at most 14 pJ | 17.94 pJ | tt | model | unmet, pending |
| model_read (model against transistors) | at most 10 % | 1.43 % | ss | model | met |
| controller_bench (cocotb failures) | 0 | 0 | | controller | met |
| controller_reset (unknown outputs after reset) | 0 | 0 | | controller | met |
| flow_violations (detailed route) | 0 | 0 | | flow | met |
| flow_setup (slow corner, 5 % derate) | at least 0 ns | 0.687 ns | | flow | met |
| flow_hold (fast corner, 5 % derate) | at least 0 ns | 0.143 ns | | flow | met |
| flow_area (controller core) | reported | 8,361 um2 | | flow | measured |
| split_fast_budget (project, whole slice) | at least 60 mV | 58.3 mV | sf (58.9 mV at fs) | split | unmet, pending |
| split_robust_budget (project, whole slice) | at least 96 mV | 96.9 mV | sf | split | met |
| split_fast_mismatch (project, 3 sigma of 20 samples, two-port circuit, ports 2 to 5 idle) | at least 60 mV | 205.3 mV | ss, edge at 4.5 ns | split_phase | met |
| split_sae_fast (project, no ripple, port 0, ports 2 to 5 idle) | at least 200 mV | 238.1 mV | sf | read | met |
| split_sae_fast_low_supply (project, no ripple, port 0, ports 2 to 5 idle) | at least 150 mV | 221.7 mV | sf, 1.01 V | read | met |
| sense_high_line (project, fast reads) | at least 98 % | 99.26 % | fs | read | met |
| swing_fast (project, low bitline below VDD) | at most 0.5 V | 0.433 V | tt | read | met |
| swing_fast_all (project, printed) | reported | 0.486 V | ff | read | measured |
| wordline_precharge_overlap (project) | 0 ns | 0 ns | every corner | read | met |
| unselected_lines (project, every cycle) | at most 10 % of VDD | 5.30 % | ff | checkpoint | met |
| unselected_lines at 1.01 V (project) | at most 10 % of VDD | 4.66 % | sf, 1.01 V | checkpoint | met |
| write_pulse_end (project, margin) | at least 0 ns | 0.567 ns | ss | write | met |
| write_pulse_end at 1.01 V (project) | at least 0 ns | 0.246 ns | ss, 1.01 V | write | met |
| sa_offset_sigma (project, 40 seeds a corner) | at most 12 mV | 8.55 mV | ss | sa_offset | met |
| sa_offset_nominal (project, no mismatch) | -3 to 3 mV | -1.11 mV | fs | sa_offset | met |
| in_latch_setup (project) | at most 0.3 ns | 0.111 ns | ss | in_latch | met |
| in_latch_hold (project) | at most 0 ns | -0.042 ns | ff | in_latch | met |
| in_latch_window, in_latch_glitch (project) | 0 errors | 0, 0 | every corner | in_latch | met |
| in_latch_setup at 1.01 V (project) | at most 0.3 ns | 0.127 ns | ss, 1.01 V | in_latch | met |
| in_latch_hold at 1.01 V (project) | at most 0 ns | -0.075 ns | sf, 1.01 V | in_latch | met |
| in_latch_window, in_latch_glitch at 1.01 V (project) | 0 errors | 0, 0 | ss, sf, fs at 1.01 V | in_latch | met |
| in_latch setup, hold at ss, -20 C, 1.01 V (project) | at most 0.3 ns, 0 ns | 0.123 ns, -0.103 ns | ss, -20 C, 1.01 V | in_latch | met |
| in_latch window, glitch at ss, -20 C, 1.01 V (project) | 0 errors | 0, 0 | ss, -20 C, 1.01 V | in_latch | met |
| write_low_supply (project) | at most 2.0 ns | 1.448 ns | fs, 1.01 V | write | met |
| allocate_low_supply (project) | at most 2.0 ns | 1.335 ns | fs, 1.01 V | checkpoint | met |
| restore_low_supply (project) | at most 2.0 ns | 1.714 ns | fs, 1.01 V | checkpoint | met |
| read, write, checkpoint errors at 1.01 V (project) | 0 | 0, 0, 0 | ss, sf, fs at 1.01 V | read, write, checkpoint | met |
| read, write, checkpoint errors at ss, -20 C, 1.01 V (project) | 0 | 0, 0, 0 | ss, -20 C, 1.01 V | read, write, checkpoint | met |
| bit cell write margin, mean / sigma (project) | at least 4.5 sigma | 343 mV / 16.9 mV, 20.3 sigma | sf, 1.01 V | bitcell | met |
| bit cell allocate flip margin (project) | at least 4.5 sigma | 321 mV / 23.0 mV, 13.9 sigma | sf, 1.01 V | bitcell | met |
| bit cell allocate retention margin (project) | at least 4.5 sigma | 250 mV / 8.1 mV, 30.9 sigma | fs, 1.01 V | bitcell | met |
| bit cell restore margin (project) | at least 4.5 sigma | 362 mV / 9.2 mV, 39.3 sigma | fs, 1.01 V | bitcell | met |

The bit cell margins are taken per sample from DC fights with the loops opened, with
30 fixed seeds a corner; a goal divides the smallest mean by the largest sigma.

The first fast read after a restore (cycle 5 of the read bench, a read of 0) is held to
read_fast with the others: at ss it took 1.734 ns, against 1.730 ns for the read of 0 in
cycle 2 and 1.792 ns for the slowest fast read, a read of 1, whose RD rises.

The drawn cells' configuration, in the same run:

| Cell or row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| DRC, LVS, extraction of rat_bit, sense_amp, write_driver | no violation, match | clean, all three match | | met |
| bitcell_worst_margin (every sample of 30) | at least 0.1 V | 0.239 V | fs, 1.01 V, sample 14 | met |
| sense_amp_offset_sigma (40 seeds) | at most 12 mV | 8.16 mV | tt | met |
| write_driver_discharge (16-cell write bitline, 62 fF) | at most 0.4 ns | 0.350 ns | ss | met |

The planted faults were all caught in that run: replica_double (the fast replica with
eight cells) gives a split at sense enable of 161.3 mV at sf, under the 200 mV row at
four corners; isolation_on (the sense amplifier's isolation held on) leaves the high
bitline at 94.7 % of VDD at ff, under the 98 % row at all five; free_slot_picker (the
controller's picker blind to checkpoint 3) gives 10,011 failures in the cocotb
testbench; crossed_checkpoint (a checkpoint latch drawn with its nodes crossed) fails LVS
of rat_bit. In the run on commit 25fe45b, before this bit cell, the isolation fault moved
the model's read access by 7 ps at tt and its energy from 17.75 to 19.02 pJ; that model
run was not repeated on this cell (see doc/design_review.rst, DR5).

Four items stay in signoff/pending. The energy row is unmet at 17.94 pJ: the energy
revision's first part (latch capture, a wordline ended by the replica, gated decoders,
lighter timing) brought it from 23.49 pJ, and the sense amplifiers and write drivers are
redesigned in its second part. The project's split_fast_budget row (60 mV, five times the
12 mV offset budget) is unmet at 58.3 mV, although the specification's 5 sigma holds
(7.14 sigma). `make split-sweep` at sf, run in fast mode only, found 57.2 mV with the
supply rising 0.6 ns after precharge release, 1.1 mV below CI's three edge positions. The
loss comes mostly from the bitline-coupling item: the drawn bit cell runs each complement
read bitline between two other ports' true bitlines, so when every port reads 1, port 5's
high line follows its neighbours down. The split bench now carries that coupling over the
whole column, and the read bench still for its two full cells only (see
doc/design_review.rst, R3-1). No bench times a read of ports 2 to 5. With every port
reading, port 5's fast split at sense enable at sf is 58.3 mV under the ripple and 66.5 to
88.7 mV with the supply held at the ripple's low half (split bench), against 238.1 mV for
port 0 in the read bench, and a smaller split takes the sense amplifier longer to resolve.
The 1.8 ns stretch is therefore written as missed with all six ports reading, and the
2.5 ns read_fast limit is shown for port 0 only. The slow, cold, low-supply crossing of the
first design is closed: every row now holds at ss, -20 C and 1.01 V.

### Run time of the long benches

| Bench | Time a run | Run |
| --- | --- | --- |
| pattern | tt 1,810 s, ss 1,670 s, ff 1,872 s, sf 1,816 s, fs 1,773 s | the `.ci/run` above, from the times of each run folder's deck and log, with runs sharing the 8 cores |
| split | tt 2,404 s, ss 2,409 s, ff 2,214 s, sf 2,210 s, fs 2,254 s | the same run and reading |
| read | 343 to 492 s a run, 9 runs | the same run and reading |
| model | 535 to 656 s a corner, its transistor read included | the same run and reading |

The pattern deck and the two-port split circuit use KLU (`.option klu`), after their
figures were compared with and without it. The whole-slice split circuit uses it too,
without that comparison. The whole `.ci/run` above took 5,903 s (98 minutes) on 8 cores.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| xschem/ | Leaf schematics: rat_bit, precharge, sense_amp, write_driver, in_latch, row_decoder, ckpt_driver, timing |
| layout/ | Magic scripts of the three drawn cells, and the script that draws their pictures |
| spice/ | The slice |
| rtl/ | Controller, the pattern bench's digital side, and in rtl/tb/ the controller's cocotb testbench, reference model and reset test |
| model/ | Behavioural model, its characterisation command and block benches, long random patterns |
| flow/ | The controller's OpenROAD flow: configuration, constraints and run script |
| benches/ | ngspice decks, their shared subcircuits, the pattern checker and the offset post script |
| signoff/ | The slice's configuration, the drawn cells' configuration, the locked limits, pending list |
| tests/ | pytest, generators and their cases, planted faults |
| doc/ | Datasheet, design review, design failures, layout pictures, plots and their script |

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
   CLK --+--[in_reg, CLK rising]--+-------+        [in_reg, CLK falling]
         |     |      |    |      |       |                |      |     |
         |  6 x row_decoder   timing   ckpt_driver    2 x row_decoder   |
         |   (read RWL)      (replica   (ALLOC/RESTORE  (write WWL)     |
         |        |          bitline)    lines, RESTORING)   |          |
         |        v            |  |          |               v          |
         |   +-----------------+--+----------+---------------------+    |
         |   |  16 x 6 rat_bit array: main cell, 6 read stacks a   |    |
         |   |  side, 2 write passes, 4 checkpoint cells a bit     |    |
         |   +-------------------------------+---------------------+    |
         |                                   |                          |
         |   precharge + sense_amp (EN = registered RE)     write_driver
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
| sense_amp (29 MOS and dummies) | 29.1 by 9.3 um | doc/layout_sense_amp.png |
| write_driver (16 MOS) | 9.9 by 7.9 um | doc/layout_write_driver.png |

## Building and testing

`make` netlists every schematic with xschem, draws the three cells with Magic into
build/layout/, and compiles the controller and the pattern ROM for Icarus; `make plots`
redraws the layout pictures in doc/ with KLayout (PYTHON_EXE must name a Python with the
klayout module); `make sim` runs the 64-access pattern at the typical corner; `make test`
runs the pytest suite and `signoff run` on each configuration in signoff/. `.ci/run` does
all of this from a clean clone and prints signoff/pending.

The project needs `signoff`, the sign-off tool installed on the machine. It runs the
benches at every corner with the kit's models and holds each figure to the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
CI prints.

## Results

All figures come from one `signoff run signoff/esstash.toml`, run by `.ci/run` on a
clean clone of commit 7ac9321, and every one is from the schematic with estimated wire
loads: nothing is drawn or extracted yet. Worst is the worst value over the corners (tt
1.2 V 27 C, ss 1.08 V 105 C, ff 1.32 V -20 C, sf and fs 1.08 V -20 C), and each row's
bench is named beside it. The verdict of that run was SIGNOFF OPEN, with the open rows
listed in signoff/pending.

| Row | Limit | Worst | Where | Bench | Status |
| --- | --- | --- | --- | --- | --- |
| read_fast (CLK to RD, fast mode) | at most 2.5 ns | 1.883 ns | ss | read | met |
| read_fast_stretch | at most 1.8 ns | 1.883 ns | ss | read | missed (stretch, gates nothing) |
| read_robust | at most 4.0 ns | 2.066 ns | ss | read | met |
| write (CLK falling to cell at 90 %) | at most 2.0 ns | 1.704 ns | ss | write | met |
| allocate | at most 2.0 ns | 1.716 ns | ss | checkpoint | met |
| restore | at most 2.0 ns | 2.034 ns | ss | checkpoint | missed, open |
| function_tt (pattern errors) | 0 | 0 | tt | pattern | met |
| function (pattern errors) | 0 | 0 | every corner | pattern | met |
| split_fast | at least 0 mV | 312.1 mV | ss | split | met |
| split_robust | at least 0 mV | 494.6 mV | ss | split | met |
| split_fast_budget (project) | at least 60 mV | 312.1 mV | ss | split | met |
| split_robust_budget (project) | at least 96 mV | 494.6 mV | ss | split | met |
| sa_offset (sigma of 40 seeds) | reported | 9.94 mV | tt | sa_offset | measured |
| goal split_fast_sigmas | at least 5 | 31.4 | | split, sa_offset | met |
| goal split_robust_sigmas | at least 8 | 49.7 | | split, sa_offset | met |
| in_reg_setup (project) | at most 0.3 ns | 0.276 ns | ss | in_reg | met |
| in_reg_hold (project) | at most 0 ns | -0.085 ns | ff | in_reg | met |
| in_reg_window (project) | 0 errors | 0 | every corner | in_reg | met |
| write_low_supply (project) | at most 2.0 ns | 1.634 ns | fs, 1.01 V | write | met |
| allocate_low_supply (project) | at most 2.0 ns | 1.684 ns | fs, 1.01 V | checkpoint | met |
| restore_low_supply (project) | at most 2.0 ns | 2.047 ns | fs, 1.01 V | checkpoint | missed, open |
| bit cell write margin, mean / sigma (project) | at least 4.5 sigma | 412 mV / 7.9 mV, 51.9 sigma | sf, 1.01 V | bitcell | met |
| bit cell allocate flip margin (project) | at least 4.5 sigma | 322 mV / 16.5 mV, 19.5 sigma | sf, 1.01 V | bitcell | met |
| bit cell allocate retention margin (project) | at least 4.5 sigma | 203 mV / 7.7 mV, 26.3 sigma | fs, 1.01 V | bitcell | met |
| bit cell restore margin (project) | at least 4.5 sigma | 308 mV / 15.7 mV, 19.7 sigma | sf, 1.01 V | bitcell | met |
| energy, model_read | | | | model | not built yet |
| controller_bench, controller_reset | | | | cocotb | not built yet |
| flow_violations, flow_setup, flow_hold, flow_area | | | | flow | not built yet |

The bit cell margins are taken per sample from DC fights with the loops opened, with
30 fixed seeds a corner; a goal divides the smallest mean by the largest sigma.

### CPU time of the long benches

| Bench at ss | CPU time | Run |
| --- | --- | --- |
| read | 181 s | `signoff sim signoff/esstash.toml read --corner ss` (commit 361a0c9, same circuit) |
| split | 1,099 s | `signoff sim signoff/esstash.toml split --corner ss` (commit 361a0c9, same circuit) |
| pattern | about 2,500 s | the ngspice run of pattern at ss inside the whole run above, read from the process's CPU time every 30 s |

The pattern took between 2,500 s (ss) and 2,890 s (ff) of CPU at the five corners of the
whole run, and one `signoff sim signoff/esstash.toml pattern --corner tt` took 2,882 s.
These are over the plan's 30-minute estimate, so the pattern bench's limit is 90 minutes.
The whole `.ci/run` took 62 minutes on 8 cores.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| xschem/ | Leaf schematics: rat_bit, precharge, sense_amp, write_driver, in_reg, row_decoder, ckpt_driver, timing |
| layout/ | Magic scripts of the three drawn cells, and the script that draws their pictures |
| spice/ | The slice |
| rtl/ | Controller and the pattern bench's digital side |
| benches/ | ngspice decks, their shared subcircuits, the pattern checker and the offset post script |
| signoff/ | The slice's configuration, the drawn cells' configuration, the locked limits, pending list |
| tests/ | pytest, generators and their cases, planted faults |
| doc/ | Datasheet, design review, design failures, layout pictures |

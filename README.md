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
hangs on a simulated line and the 75 cells outside both as one m = 75 cell on the
checkpoint lines and the supply. The leaf blocks are xschem schematics in xschem/, and
doc/datasheet.rst describes operation, pins and timing rules.

## Building and testing

`make` netlists every schematic with xschem and compiles the controller and the pattern
ROM for Icarus; `make sim` runs the 64-access pattern at the typical corner; `make test`
runs the pytest suite and `signoff run` on each configuration in signoff/. `.ci/run` does
all of this from a clean clone and prints signoff/pending.

The project needs `signoff`, the sign-off tool installed on the machine. It runs the
benches at every corner with the kit's models and holds each figure to the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
CI prints.

## Results

RESULTS_TABLE

## Layout of the repository

| Folder | Holds |
| --- | --- |
| xschem/ | Leaf schematics: rat_bit, precharge, sense_amp, write_driver, in_reg, row_decoder, ckpt_driver, timing |
| spice/ | The slice |
| rtl/ | Controller and the pattern bench's digital side |
| benches/ | ngspice decks and the pattern checker |
| signoff/ | Configuration, the locked limits, pending list |
| tests/ | pytest, generators and their cases |
| doc/ | Datasheet, design review, design failures |

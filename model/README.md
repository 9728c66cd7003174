# Esstash behavioural model

The model predicts the slice's read access, the energy of one cycle and the probability of a
sense error, and it runs long random rename patterns. Every parameter comes from a short bench
of one block, simulated at the corner being judged with the corner's models and the drawn cells'
extraction. Nothing is fitted to the transistor read, which is simulated beside the benches only
to compare against.

`python3 model/characterise.py` is the signoff command bench `model`. At its corner it runs the
decks in model/benches/ and the read bench's deck in the run folder, writes
`characterisation.json` and `sense_errors.csv` there, and prints its figures. Any failed
simulation, missing measure or unreadable figure ends it with a non-zero exit.

## Benches

| Deck | Holds | Gives |
| --- | --- | --- |
| front | CLK pin buffer, clock tree, the 39 read-side latches (the four address latches of one port switching), timing with its SAE, PCHB, CKEN and WWEN loads, read decoder with the other five on WLEN, wordline loads | WLEN, wordline and SAE times in both modes; the WLEN, SAE and WWEN edges the column and write benches replay; clock, latch, timing and decoder energy |
| column | Three columns of port 0 (entries 15 and 0 in full, 14 lumped), precharge, sense_amp, RD into a kit flip-flop and 10 fF on one column and open on the second, no sense amplifier on the third; SAE early and late, then reads that leave RD as it was | split, sense and output delay at two splits; bitline, sense amplifier and RD load energy |
| write | Write enable gate, write decoder with its address switching, driver, 16-cell write bitlines, entries 15 and 0 flipping | write time, driver, enable, cell and decoder energy |
| checkpoint | ckpt_driver gated by CKEN and its half comb of 48 cells, checkpoint 0 flipping | line and copy time, allocate energy |
| controller | Kit flip-flop and NAND2 | energy per cell, for the controller estimate |
| noise | Column at the instant the precharge lets go, `.noise` of the bitline pair | bitline and amplifier noise (estimate) |

Benches drive their inputs from PWL sources with 50 ps edges through 50 ohm and kit buffers.
Each block has its own supply source, and its energy is the integral of supply current times
VDD, leakage included. The front bench runs first: the column bench takes its WLEN pulse
width, SAE delay and width after WLEN and the precharge's restart, and the write bench its
WWEN delay and width, as deck parameters, so each replays the timing block's edges at its
corner.

## Read access

The read access in each mode is the sum of five stages, each the worst of both data values or
both address directions:

| Stage | From | To | Bench |
| --- | --- | --- | --- |
| enable | CLK pin | WLEN | front |
| decode | WLEN | wordline of entry 15 or 0 | front |
| bitline | wordline | SAE, through the replica | front |
| sense | SAE | latch node at 10 % of VDD | column |
| output | latch node | RD at VDD/2 | column |

The split at SAE is interpolated linearly in development time (wordline to SAE) between the
column bench's early and late points. The sense and output delays follow the latch law
t = t1 + tau ln(split1 / split) through the same two points. `read_error_pct` is the worse of
the two modes' absolute errors against the transistor read at that corner, whose slowest read
in each mode (the first read after a restore included) is the reference.

## Energy

One fast cycle with six reads of six bits, two writes of six bits and one allocate, with
every data input and every RD toggling:

    E = E_clock + 25 E_latch_toggle + 14 E_latch_hold
      + 36 (E_bitline + E_sense + E_recharge + E_rd) + 6 E_read_decoder
      + 2 (6 (E_write_driver + E_cell) + E_write_decoder + E_write_enable)
      + 2 E_half_comb + E_timing + E_controller

The 24 read-address latches and the allocated checkpoint's ALLOC latch toggle; each counts
the mean of a rising and a falling input, from two fast cycles of the front bench. RE, MODE,
RESTORE and the other ALLOC latches hold and see only the clock. Each decoder counts the mean
of its two address directions, and the write decoders see their address change. Every
written cell and every checkpoint cell flips. E_recharge is what the column bench's precharge
draws beyond the bare column's, the latch nodes recharging through the isolation devices, and
is counted with the sense amplifiers. The controller is an estimate: 20 kit flip-flops and 60
gates, a quarter of them switching. The model prints each block (`energy_BLOCK_pj`) and the
total.

## Sense errors

    P = Q((split - |offset mean|) / sqrt(offset sigma^2 + noise sigma^2))

The offset is held from the sa_offset bench's 40 seeds: sigma 8.16 mV at tt and 8.56 mV at ss
(the other corners take 8.56 mV), and a nominal offset of -1.11 mV at the worse RD preset. The
noise is an estimate from `.noise`, because ngspice has no periodic noise analysis: it is the
bitline pair's noise integrated from 1 kHz to 100 GHz with the precharge on, which is what the
bitlines hold when the precharge lets go. The read current's noise during development is not in
it.

Under ripple (120 mV peak to peak, 200 MHz, 0.2 ns edges) the replica trips at a fixed share of
the supply, so we scale the split by the supply averaged over the development window:
split(phase) = split x (1 + mean ripple over the window / VDD). The worst phase puts the whole
window in the ripple's low half. The table of every phase, 0.1 ns apart, is `sense_errors.csv`.

## Long patterns

`python3 model/patterns.py --characterisation FILE` (or `--probability P`) runs at least 10^6
accesses of a rename stage that keeps the datasheet's rules against a bit-level model of the
slice, flips each read bit with the corner's error probability, and prints the errors and the
one-sided 95 % upper bound of the error rate (3/N with no errors).

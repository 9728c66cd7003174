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
| front | CLK pin buffer, clock tree, the 61 input registers (4 switching), timing with its SAE, PCHB, CKEN and WWEN loads, read decoder with the other five on WLEN, wordline loads | register, wordline and SAE times in both modes; clock, register, timing and decoder energy |
| column | Two columns of port 0 (entries 15 and 14 in full, 14 lumped), precharge, sense_amp, RD into a kit flip-flop and 10 fF on one column and open on the other; SAE early and late, then reads that leave RD as it was | split, sense and output delay at two splits; bitline, sense amplifier and RD load energy with RD changing and holding |
| write | Write driver, 16-cell write bitlines, far cell, write decoder | write time, driver, cell and decoder energy |
| checkpoint | ckpt_driver and its half comb of 48 cells, checkpoint 0 flipping | line and copy time, allocate energy |
| controller | Kit flip-flop and NAND2 | energy per cell, for the controller estimate |
| noise | Column at the instant the precharge lets go, `.noise` of the bitline pair | bitline and amplifier noise (estimate) |

Benches drive their inputs from PWL sources with 50 ps edges through 50 ohm and kit buffers.
Each block has its own supply source, and its energy is the integral of supply current times
VDD over one cycle, leakage included.

## Read access

The read access in each mode is the sum of five stages, each the worst of both data values or
both edges:

| Stage | From | To | Bench |
| --- | --- | --- | --- |
| register | CLK pin | address register output | front |
| decode | register output | wordline of entry 15 (through WLEN) | front |
| bitline | wordline | SAE, through the replica | front |
| sense | SAE | latch node at 10 % of VDD | column |
| output | latch node | RD at VDD/2 | column |

The split at SAE is interpolated linearly in development time (wordline to SAE) between the
column bench's early and late points. The sense and output delays follow the latch law
t = t1 + tau ln(split1 / split) through the same two points. `read_error_pct` is the worse of
the two modes' absolute errors against the transistor read at that corner.

## Energy

One fast cycle with six reads of six bits, two writes of six bits and one allocate:

    E = 36 (E_bitline + E_sense + E_rd) + 6 E_read_decoder + 2 (6 (E_write_driver + E_cell) + E_write_decoder)
      + 2 E_half_comb + E_clock + 45 E_register_changing + 16 E_register_clock_only + E_timing + E_controller

For `energy_pj` every RD changes in the cycle, and every read address, write address and write
data bit and one ALLOC bit change at the registers, so the figure is an upper bound on data
activity. `energy_half_activity_pj` lets half of the RDs and half of those registers change and
uses the column bench's hold cycles for the rest. The controller is an estimate: 20 kit
flip-flops and 60 gates, a quarter of them switching.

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

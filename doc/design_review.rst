Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan added cases R2-1 to R2-4. The first
cut was then reviewed by reading its netlists and running its benches at ss and off their
rows' conditions (RV1 to RV5), and the plan for the drawn core by a reviewer who worked its
cases by hand (RV6 to RV10). The first design's waveforms and the energy revision's plan
gave RV11 to RV19, and building the revision gave R3-1 to R3-3. Each finding below but
R3-3, for which no bench is built yet, is held by a test or a bench run; the last column
says whether that run has been made on the current design; the results are those of the
README's table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Run yet
   * - DR1
     - An allocate in the cycle of an older write snapshots the map before that write,
       so a later restore loses the older instruction's mapping.
     - serious
     - A branch that asks for a checkpoint is the oldest instruction of its rename group.
       Stated in the datasheet and in the controller.
     - Pattern: slice cycle 5 writes entry 15 and allocates tag 0; the restore of tag 0
       in cycle 16 and the read of entry 15 in cycle 17 expect the map from before the
       group.
     - yes, every corner, 0 errors
   * - DR2
     - An idle read port fires its sense amplifiers on a zero split and changes RD.
     - serious
     - Each port has its own SAE line, gated by its latched RE in the timing block (the
       sense amplifier's EN was the gate in the first design and is tied on now).
     - Read bench: port 1 alternates reads and idle cycles while port 0 reads, and RD1
       must hold. The pattern checker compares every RD in every cycle.
     - yes, every corner
   * - DR3
     - Hold race at the slice inputs at ff: the controller's outputs arrive about 0.1 ns
       after the edge.
     - serious
     - A short delay ahead of D in in_latch makes hold at the pin, insertion included,
       0 ns or less. The pattern bench's bridges carry the kit flip-flop's clock-to-Q
       at the corner.
     - in_latch bench (rows in_latch_hold and in_latch_setup); pattern bench with
       back-to-back allocates and a restore of the first tag; the flow holds the
       controller's outputs to the slice's windows (rows flow_setup and flow_hold).
     - yes, every corner
   * - DR4
     - A write captured at CLK rising and launched in the low phase misses 2 ns.
     - serious
     - The write runs in the low phase and is timed from CLK falling, which starts the
       write pulse. WE, WA and WD were first captured at CLK falling; since the energy
       revision they are taken from the pins, valid from 0.3 ns before CLK falls until
       0.25 ns before the next rising edge.
     - Write bench, timed from the falling edge, data of two real cells checked, and the
       write wordline off before the inputs may change (rows write_pulse_end).
     - yes, every corner
   * - DR5
     - Two planted faults could not be caught by any row.
     - serious
     - Project rows split_fast_budget (60 mV) and split_robust_budget (96 mV); the
       isolation fault is aimed at read_fast.
     - Fault runs: replica_double (caught by split_sae_fast, the read bench's split at sense
       enable without ripple at 200 mV or more, which the split rows were too slow to carry)
       and isolation_on (caught by sense_high_line). The isolation fault was run once
       through the model at tt on a patched copy of commit 2d2af5a (`signoff sim` of the
       model bench): the model's fast read went from 1.283 to 1.278 ns and its sense stage
       from 0.171 to 0.162 ns (the transistor read from 1.271 to 1.264 ns), because the
       falling latch node leaves its bitline below the PMOS threshold, so the fault moves
       the read access by only 4 ps; the model's energy went from 23.49 to 32.02 pJ
       (bitlines 3.59 to 11.61 pJ). On the revised blocks, `signoff sim` of the read bench
       on patched copies gave 162.3 mV at sf for replica_double (4 corners under 200 mV)
       and 94.9 % at ff for isolation_on (all 5 corners under 98 %); through the model at
       tt the isolation fault moved the fast read from 1.084 to 1.077 ns and the energy
       from 17.75 to 19.02 pJ (sense amplifiers 4.35 to 5.63 pJ).
     - yes
   * - DR6
     - The pattern bench's CPU time exceeded the deck limit.
     - moderate
     - 64 accesses in 16 cycles, minutes = 45, faults aimed at short benches.
     - One signoff sim of pattern, split and read at ss, CPU times in the README. The
       pattern bench needed more than the planned budget; its limit is now 90 minutes.
     - yes
   * - DR7
     - A phase walk of the ripple misses the worst phase inside the development window.
     - moderate
     - In CI the split bench places a rising and a falling ripple edge at the start,
       middle and end of the development window in each mode, on the worst pair of data
       value and checkpoint, with the read entry's checkpoint copy flipping in every read
       cycle; `make split-sweep` steps the edge in 0.1 ns.
     - Split bench at every corner; the 0.1 ns sweep on the whole slice at sf, fast mode.
     - CI's three edge positions at every corner (58.3 mV fast at sf); the 0.1 ns sweep
       at sf in fast mode only, 57.2 mV with the supply rising 0.6 ns after precharge
       release.
   * - DR8
     - An illegal request cancelled legal requests of the same cycle.
     - moderate
     - Each illegal request is refused on its own and sets error.
     - The controller's cocotb bench: both sequences with known answers, then every
       combination of allocate, release (none or tags 0 to 3) and restore (none or tags 0 to
       3) from four and from three live checkpoints, checked against the reference model
       cycle by cycle.
     - yes, row controller_bench
   * - DR9
     - The bit cell was sized at 1.08 V but runs near 1.01 V under ripple.
     - moderate
     - The ratio chain is sized at sf and fs, cold, at 1.01 V.
     - Rows write_low_supply, allocate_low_supply and restore_low_supply at sf and fs,
       1.01 V; row function at sf and fs.
     - yes; restore misses at fs, 1.01 V
   * - R2-1
     - A branch that itself writes a register (an indirect call) and asks for a
       checkpoint: its own write lands after the snapshot, so a restore of its tag
       takes that write back although the branch is older than the squashed work.
     - serious
     - The rename stage must rename such a branch's write in an earlier group than the
       one that carries its alloc_req. Stated in the datasheet.
     - Pattern: the write of entry 15 in slice cycle 5, the group before the allocate
       of tag 1, is read back in cycle 12 after tag 1 is restored in cycle 11.
     - yes, every corner, 0 errors
   * - R2-2
     - The ratioed bit cell is only simulated with nominal devices.
     - serious
     - Fixed-seed mismatch runs of write, allocate and restore on the bit cell at sf
       and fs, 1.01 V, holding each margin to 4.5 sigma.
     - Bitcell bench: write, allocate flip, allocate retention and restore margins, 30
       seeds at sf and fs, 1.01 V; goals hold each mean to 4.5 sigma.
     - yes, sf and fs
   * - R2-3
     - No bench measures the setup and hold that the controller is timed to.
     - serious
     - The read, write and checkpoint benches drive every captured input valid only in
       the 0.3 ns before its edge, with the opposite value outside.
     - Read, write and checkpoint benches at every corner.
     - yes, every corner
   * - R2-4
     - The ripple sweep covers only one edge polarity.
     - moderate
     - The split bench places both a rising and a falling ripple edge across the window,
       from precharge release to sense enable, in each mode.
     - Split bench.
     - yes, every corner
   * - RV1
     - The input window fails at the ripple's low half: setup 0.312 ns at ss, 1.01 V; the
       read bench gave 6 errors and the checkpoint bench 40 there.
     - serious
     - The input register was reshaped (28 MOS, faster master, keeper fed from Q), and
       the energy revision replaced it by in_latch. The window stays 0.3 ns.
     - in_latch rows at ss, sf and fs with 1.01 V and at ss, -20 C, 1.01 V; rows
       read_low_supply_errors, write_low_supply_errors and checkpoint_low_supply_errors.
     - yes, every corner and 1.01 V
   * - RV2
     - Two RESTORE bits at once pull both sides of every main cell low.
     - moderate
     - ALLOC and RESTORE are one-hot by the controller's construction; the datasheet says
       two RESTORE bits leave the map undefined. RESTORE is gated by CKEN, so latches
       holding several bits at power-up or in the low phase fire no line.
     - The controller's cocotb bench checks alloc and restore one-hot or zero in every
       cycle of its directed cases and of 24,000 random cycles.
     - yes, row controller_bench
   * - RV3
     - The sense amplifier had a systematic offset at ss (11.6 mV), measured with one RD
       preset only, and its sigma at tt only.
     - serious
     - The ss term was a regeneration deadband and an RD-dependent output load; FIRE is held
       longer and the output is buffered. The bench measures both presets and prints the
       signed larger one.
     - Rows sa_offset_sigma (40 seeds, every corner) and sa_offset_nominal; pytest of the
       preset choice; the drawn cell's row in the drawn configuration.
     - yes, every corner
   * - RV4
     - The fast read spent 0.7 ns in the output stage and the replica-to-SAE path.
     - moderate
     - Buffered output stage (latch node to RD 0.06 to 0.07 ns at ss) and a sharper WLENP
       edge. WLEN later had to wait 0.29 ns more for the slowest address at 1.01 V, and
       the fast read at ss was 2.07 ns; with the latches and WLEN two stages after CLK the
       energy revision brings port 0's read, with ports 2 to 5 idle, under the 1.8 ns
       stretch row. No bench times ports 2 to 5.
     - Read bench, rows read_fast and read_fast_stretch with the three cells extracted.
     - yes, every corner
   * - RV5
     - The restore missed 2.0 ns at ss (2.03 ns) and at fs, 1.01 V (2.05 ns).
     - serious
     - RESTORE follows the registered command while CLK is high, one driver per half comb,
       and a faster cell (0.6 um pull-up, 1.2 and 1.6 um restore pair) drawn with less wire
       on Q and QB.
     - Rows restore and restore_low_supply, on the extracted cell.
     - yes, every corner and sf and fs at 1.01 V
   * - RV6
     - Timing rows extended to ss at 1.01 V would ask more than the specification.
     - serious
     - At ss and 1.01 V only the data must be right; the timing rows stay at the corners
       and at sf and fs with 1.01 V.
     - The RV1 error rows.
     - yes
   * - RV7
     - A fault planted in a drawn cell's schematic alone is not what the benches simulate.
     - serious
     - The isolation fault patches the sense amplifier's schematic and layout script
       together; the patched copy was shown once to pass LVS.
     - Fault isolation_on in the slice's configuration.
     - yes
   * - RV8
     - The isolation fault cannot fail read_fast.
     - serious
     - Simulation showed it does not slow resolution either: with the PMOS isolation left on,
       the falling latch node leaves its bitline below the PMOS threshold, and resolution
       went from 0.30 to 0.28 ns at ss. It pulls the high bitline down while the latch
       regenerates, so the fault is aimed at row sense_high_line (the high bitline at 98 %
       of VDD or more from sense enable to precharge).
     - Fault isolation_on; read bench's sense_high_line_pct.
     - yes
   * - RV9
     - The fault phase and the pattern bench break the CI budget.
     - serious
     - The replica fault is aimed at split_sae_fast in the read bench, not at the split
       sweep; KLU on the pattern and split benches after comparing their figures; the split
       sweep alters its ripple source instead of re-parsing the deck.
     - CI wall time in the README.
     - yes
   * - RV10
     - Printing the worse offset as a magnitude understates sigma.
     - moderate
     - The post script prints the signed offset of the preset that is larger in magnitude.
     - pytest with known offsets of both signs in both orders, and a garbled or missing log.
     - yes
   * - RV11
     - The wordline stayed on 0.9 ns past the replica trip at ss, the low bitline fell to
       0.33 V, and the precharge turned on while the wordline was at half swing.
     - serious
     - WLEN falls from the replica's trip through the DONE latch and drives six port gates
       only; the wordline driver pulls down as hard as it pulls up; the precharge restarts
       only once DONE is set and WLENB and its copy delayed past the decoder's fall are
       both high.
     - Read bench: rows swing_fast (tt, 0.5 V) and swing_fast_all (printed at every
       corner), and wordline_precharge_overlap (every corner, 0 ns); the energy row.
     - yes, every corner
   * - RV12
     - The previous restore command fired again at every rising edge, and the first read
       after a restore was slower (2.23 ns at ss, 2.69 ns at ss, 1.01 V).
     - serious
     - The restore and allocate commands come from latches that are stable when CLK rises,
       their lines are gated by CKEN, and the write pulse of a restore cycle is blocked by
       RESTORING_LOW, held through the low phase by a latch open while CKEN is high.
     - Checkpoint bench: back-to-back restores of checkpoints 0 and 1 holding opposite
       data, rows unselected_lines (every corner) and unselected_lines_low_supply; the
       write pulse checked blocked in every restore cycle (checkpoint errors). Read bench:
       cycle 5 reads a restored entry and is held to read_fast with every other read.
     - yes, every corner and 1.01 V
   * - RV13
     - At ss, -20 C and 1.01 V the input registers went metastable against their
       unclocked keepers, and reads and restores were lost.
     - serious
     - in_latch: a static latch open while CLK is low, with a clocked keeper that is only
       closed while CLK is high.
     - in_latch rows (setup, hold, window, glitch) and the read, write and checkpoint error
       rows at ss, -20 C and 1.01 V; the crossed case has left signoff/pending.
     - yes
   * - RV14
     - The read bench was kinder than the slice: two neighbouring real rows, no address
       that switched every bit, no restore, RESTORING tied low, RD sampled once a cycle.
     - serious
     - Real cells in rows 0 and 15 with opposite data; port 0 switches all four address
       bits into every read; cycle 4 restores checkpoint 0 and cycle 5 reads the restored
       entry; RD0 and RD1 are checked for any crossing of VDD/2 in every cycle.
     - Read bench (every fast read of port 0 printed as access_fast_ns, glitches counted
       as read errors).
     - yes, every corner, 1.01 V and ss, -20 C, 1.01 V
   * - RV15
     - The replica wordline leads the real one, so the replica does not track the decoder.
     - moderate
     - None: the head start stays (the replica wordline is driven beside WLEN), and the
       split rows hold the set point.
     - Rows split_sae_fast (every corner) and split_sae_fast_low_supply (ss, sf, fs at
       1.01 V); the replica_double fault.
     - yes
   * - RV16
     - The revision's first energy budget was 4 to 6 pJ short.
     - serious
     - Write inputs taken without capture, the latch-node recharge counted with the sense
       amplifier (the model's bare column separates it), the activity rule of the plan.
     - The model's energy by block beside the budget in the datasheet; the energy row,
       unmet and in signoff/pending for the second part of the revision.
     - yes, energy unmet
   * - RV17
     - A tracking replica would remove the head start the read timeline counts on.
     - serious
     - The replica keeps its head start; WLEN falls at the trip, and the bitline swing at
       tt is held to 0.5 V.
     - Rows read_fast, read_fast_stretch and swing_fast.
     - yes
   * - RV18
     - A latch output moves up to 0.25 ns after CLK rises when its input arrives at the
       window's edge, and an early gate would let the old and new lines race.
     - moderate
     - CKEN, which gates the ALLOC and RESTORE lines, rises four stages after CLK (0.44 ns
       after the pin at ss) and falls two stages after it; WLEN rises two stages after CLK
       and reaches the predecoders through the port gate, after the latest address and RE
       latch output (0.22 ns at ss, 1.01 V). A restore cycle is held off at SAE, so a late
       RESTORING neither fires a read nor delays one.
     - Checkpoint and read benches with every command valid only in its window, at ss
       and 1.01 V among the rest; rows unselected_lines_low_supply and
       read_low_supply_errors.
     - yes
   * - RV19
     - CI took 98 minutes on 8 cores on commit 9a5b96b and about 105 on 4eddc30, most of
       it the whole-slice split bench (37 to 40 minutes a corner) and the pattern.
     - moderate
     - None in this revision.
     - CI wall time in the README.
     - yes
   * - R3-1
     - Each read port's complement bitline runs in the drawn cell between the true
       bitlines of two other ports (1.64 and 1.69 fF a cell). When every port reads the
       same value, the high line follows its neighbours' falling lines, and the split
       bench's worst fast split on the whole slice is a third of the read bench's, whose
       ports 2 to 5 are idle.
     - serious
     - Not fixed in this work: the bit cell's bitlines need another order (twisted or
       shielded pairs). The read bench still carries the coupling of its two full cells
       only.
     - Split bench (whole slice, every port reading); listed in signoff/pending.
     - yes
   * - R3-2
     - ALLOC edges lifted floating read bitlines through Metal2 via columns beside them;
       port 5's fast split fell to 15 mV at sf.
     - serious
     - One via pad a line, beside its contact.
     - Split bench, each checkpoint allocated.
     - yes
   * - R3-3
     - README and datasheet gave two-port figures (read access, stretch, splits, error
       probability) as the macro's.
     - moderate
     - Each names its ports; stretch written as missed with six ports reading.
     - None times ports 2 to 5; in signoff/pending.
     - no

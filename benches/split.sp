* Esstash bitline split at sense enable on the whole slice under supply ripple, both modes

* Every port reads one entry while one checkpoint is allocated and copies it, so each
* port's neighbouring bitlines fall with its own and the read entry's checkpoint cell
* flips under it. The critical column's 16 cells are the drawn cell's extraction with their
* line-to-line coupling. In fast mode a first run reads the eight pairs of data value and
* checkpoint in eight cycles, with the supply held at the ripple's low half; in robust mode
* the first run reads the four checkpoints with the data value of fast mode's worst pair.
* The mode's worst pair is then read in two more runs, one for each polarity of ripple
* edge. Their clock period is one step longer than the ripple's, so the edge walks back
* through the development window (precharge release to sense enable) one step a cycle.
* The steps put the edge at the window's start, middle and end, which keeps a corner to about
* 40 minutes in CI; ripple_step_ns = 0.1 gives the 0.1 ns sweep (make split-sweep). The
* smallest split of the six ports counts in each cycle.

.include $ROOT/benches/split_column.spice
.tran 20p 10n

.control
set num_threads=1
save xslice.pchb xslice.sae[0] xslice.sae[1] xslice.sae[2] xslice.sae[3] xslice.sae[4] xslice.sae[5]
+ xslice.rbl5[0] xslice.rbl5[1] xslice.rbl5[2] xslice.rbl5[3] xslice.rbl5[4] xslice.rbl5[5]
+ xslice.rblb5[0] xslice.rblb5[1] xslice.rblb5[2] xslice.rblb5[3] xslice.rblb5[4] xslice.rblb5[5]

* loop state lives in the constant plot, made before the first run
let worst = vector(2)
let first_edge = 2n
let static_cycle = 5.1n
let cycle_time = 0
let step_time = 0
let mode_index = 0
let pass = 0
let cycles = 0
let cycle = 0
let count = 0
let cycle_count = 0
let stop = 0
let level = 0
let data = 0
let ckpt = 0
let fast_data = 1
let sign = 0
let steps = 0
let edge = 0
let ripple_start = 0
let ripple_edge = 0
let open_time = 0
let sense_time = 0
let window_open = 0
let window_sense = 0
let run_split = 0
let run_port = 0
let port_split = 0
let smallest = 0
let static_smallest = 0
let worst_data = 0
let worst_ckpt = 0
let worst_port = 0
let worst_sign = 0
let worst_edge = 0
let step_edge_ns = 0
let step_split_mv = 0
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0

while mode_index lt 2
  let level = mode_index * vsupply
  alter vmode = $&level
  let smallest = 10
  let static_smallest = 10
  let pass = 0

  while pass lt 3
    if pass = 0
      let cycle_time = static_cycle
      alter @vripple[pulse] = [ $&ripple_v -$&ripple_v 1u $&ripple_t $&ripple_t $&ripple_w $&ripple_p ]
      let a2 = cycle_time - 50p
      let a3 = 4 * cycle_time
      let a1 = first_edge - 0.25 * cycle_time
      alter @valloc0[pulse] = [ 0 $&vsupply $&a1 50p 50p $&a2 $&a3 ]
      let a1 = first_edge + 0.75 * cycle_time
      alter @valloc1[pulse] = [ 0 $&vsupply $&a1 50p 50p $&a2 $&a3 ]
      let a1 = first_edge + 1.75 * cycle_time
      alter @valloc2[pulse] = [ 0 $&vsupply $&a1 50p 50p $&a2 $&a3 ]
      let a1 = first_edge + 2.75 * cycle_time
      alter @valloc3[pulse] = [ 0 $&vsupply $&a1 50p 50p $&a2 $&a3 ]
      alter @vwsel0[pulse] = [ $&vsupply $&vsupply 1u 50p 50p 1u 2u ]
      alter @vwdata0[pulse] = [ 0 0 1u 50p 50p 1u 2u ]
      alter @vwe1[pulse] = [ 0 0 1u 50p 50p 1u 2u ]
      alter @vwsel1[pulse] = [ 0 0 1u 50p 50p 1u 2u ]
      alter @vwdata1[pulse] = [ 0 0 1u 50p 50p 1u 2u ]
      if mode_index = 0

* fast mode, eight pairs on entry 15: it holds 1 in cycles 0 to 3, write port 0 writes 0
* into it in the low phase of cycle 3, and checkpoint k is allocated in cycles k and k + 4.
* Every checkpoint starts opposite to the entry, so each allocate flips the copy of the
* entry it reads. Each input changes in the low phase before its cycle.
        let cycles = 8
        alter @ventry[pulse] = [ $&vsupply $&vsupply 1u 50p 50p 1u 2u ]
        let a1 = first_edge + 3 * cycle_time + 0.5n
        let a2 = cycle_time - 0.65n
        alter @vwe0[pulse] = [ 0 $&vsupply $&a1 50p 50p $&a2 1u ]
      else

* robust mode, the four checkpoints on entry 15 (holding 1) or 14 (holding 0), whose
* checkpoints start opposite to it
        let cycles = 4
        let level = fast_data * vsupply
        alter @ventry[pulse] = [ $&level $&level 1u 50p 50p 1u 2u ]
        alter @vwe0[pulse] = [ 0 0 1u 50p 50p 1u 2u ]
      end
    else

* the worst pair in every cycle, the ripple edge one step earlier each cycle. The reads
* alternate between entries 15 and 14. In each low phase port 0 writes the entry just read
* to the opposite value and port 1 writes the other entry to the pair's value, so the next
* read finds its copy in the checkpoint opposite, and the allocate flips it.
      let sign = 3 - 2 * pass
      let cycles = steps
      let cycle_time = ripple_p + step_time
      let level = worst_data * vsupply
      let a4 = vsupply - level
      let a1 = first_edge + 0.75 * cycle_time
      let a2 = cycle_time - 50p
      let a3 = 2 * cycle_time
      alter @ventry[pulse] = [ $&level $&a4 $&a1 50p 50p $&a2 $&a3 ]
      let a1 = first_edge + cycle_time + 0.4n
      alter @vwsel0[pulse] = [ $&level $&a4 $&a1 50p 50p $&a2 $&a3 ]
      alter @vwsel1[pulse] = [ $&a4 $&level $&a1 50p 50p $&a2 $&a3 ]
      alter @vwdata0[pulse] = [ $&a4 $&a4 1u 50p 50p 1u 2u ]
      alter @vwdata1[pulse] = [ $&level $&level 1u 50p 50p 1u 2u ]
      alter @vwe0[pulse] = [ $&vsupply $&vsupply 1u 50p 50p 1u 2u ]
      alter @vwe1[pulse] = [ $&vsupply $&vsupply 1u 50p 50p 1u 2u ]
      let level = (worst_ckpt eq 0) * vsupply
      alter @valloc0[pulse] = [ $&level $&level 1u 50p 50p 1u 2u ]
      let level = (worst_ckpt eq 1) * vsupply
      alter @valloc1[pulse] = [ $&level $&level 1u 50p 50p 1u 2u ]
      let level = (worst_ckpt eq 2) * vsupply
      alter @valloc2[pulse] = [ $&level $&level 1u 50p 50p 1u 2u ]
      let level = (worst_ckpt eq 3) * vsupply
      alter @valloc3[pulse] = [ $&level $&level 1u 50p 50p 1u 2u ]
      let a1 = -sign * ripple_v
      let a2 = sign * ripple_v
      let ripple_start = first_edge + window_open + (steps - 1) * step_time - ripple_lead
      alter @vripple[pulse] = [ $&a1 $&a2 $&ripple_start $&ripple_t $&ripple_t $&ripple_w $&ripple_p ]
    end
    let a1 = first_edge - 25p
    let a2 = cycle_time / 2 - 50p
    alter @vclk[pulse] = [ 0 $&vsupply $&a1 50p 50p $&a2 $&cycle_time ]

    let stop = first_edge + (cycles - 1) * cycle_time + 2.6n
    tran 20p $&stop

* a read of 1 pulls RBLB, a read of 0 RBL; the split is the high line less the low one
    let cycle = 0
    while cycle lt cycles
      let count = cycle + 1
      let edge = first_edge + cycle * cycle_time
      if pass = 0
        if mode_index = 0
          let data = 1 - floor(cycle / 4)
          let ckpt = cycle - 4 * floor(cycle / 4)
        else
          let data = fast_data
          let ckpt = cycle
        end
      else
        let data = worst_data
        let ckpt = worst_ckpt
      end
      meas tran open when v(xslice.pchb)=vhalf rise=$&count
      meas tran sense when v(xslice.sae[0])=vhalf rise=$&count
      let open_time = open - edge
      let sense_time = sense - edge
      let run_split = 10
      foreach port 0 1 2 3 4 5
        meas tran line find v(xslice.rbl5[$port]) when v(xslice.sae[$port])=vhalf rise=$&count
        meas tran line_b find v(xslice.rblb5[$port]) when v(xslice.sae[$port])=vhalf rise=$&count
        let port_split = (2 * data - 1) * (line - line_b)
        if port_split lt run_split
          let run_split = port_split
          let run_port = $port
        end
      end
      let step_split_mv = 1000 * run_split

      if pass = 0
        echo "static: mode $&mode_index data $&data checkpoint $&ckpt port $&run_port split $&step_split_mv mV"
        if run_split lt static_smallest
          let static_smallest = run_split
          let worst_data = data
          let worst_ckpt = ckpt
          let window_open = open_time
          let window_sense = sense_time
        end
        let ripple_edge = 0
      else
        let ripple_edge = ripple_start + ripple_lead + cycle * ripple_p - edge
        let step_edge_ns = 1e9 * (ripple_edge - open_time)
        echo "ripple step: mode $&mode_index sign $&sign edge $&step_edge_ns ns port $&run_port split $&step_split_mv mV"
      end
      if run_split lt smallest
        let smallest = run_split
        let worst_port = run_port
        let worst_sign = sign * (pass gt 0)
        let worst_edge = ripple_edge
      end
      let cycle_count = cycle_count + 1
      let cycle = cycle + 1
    end
    destroy all

    if pass = 0
      let step_time = ripple_step
      if step_time le 0
        let step_time = (window_sense - window_open) / 2
      end
      let steps = floor((window_sense - window_open) / step_time + 0.001) + 1
    end
    let pass = pass + 1
  end

  let worst[mode_index] = 1000 * smallest
  let static_mv = 1000 * static_smallest
  let window_ns = 1e9 * (window_sense - window_open)
  let worst_edge_ns = 1e9 * worst_edge
  if mode_index = 0
    let fast_data = worst_data
    echo "split_fast_static_mv = $&static_mv"
    echo "window_fast_ns = $&window_ns"
    echo "worst_fast_data = $&worst_data"
    echo "worst_fast_checkpoint = $&worst_ckpt"
    echo "worst_fast_port = $&worst_port"
    echo "worst_fast_sign = $&worst_sign"
    echo "worst_fast_edge_ns = $&worst_edge_ns"
  else
    echo "split_robust_static_mv = $&static_mv"
    echo "window_robust_ns = $&window_ns"
    echo "worst_robust_data = $&worst_data"
    echo "worst_robust_checkpoint = $&worst_ckpt"
    echo "worst_robust_port = $&worst_port"
    echo "worst_robust_sign = $&worst_sign"
    echo "worst_robust_edge_ns = $&worst_edge_ns"
  end
  let mode_index = mode_index + 1
end
let split_fast = worst[0]
let split_robust = worst[1]
echo "split_cycles = $&cycle_count"
echo "split_fast_mv = $&split_fast"
echo "split_robust_mv = $&split_robust"
.endc
.end

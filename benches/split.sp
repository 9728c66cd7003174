* Esstash bitline split at sense enable under supply ripple, both modes

* Ports 0 and 1 read entry 15 (Q = 1) and entry 0 (Q = 0) of the critical column in
* one cycle while checkpoint 0 is allocated with opposite data in all 96 cells. The
* supply has a 120 mV square ripple at 200 MHz behind 0.5 ohm. A first run in each mode
* finds the development window, from precharge release to sense enable, and then a rising
* and a falling ripple edge are each placed across it in 0.1 ns steps. The steps alter the
* ripple source instead of a parameter, so the deck is parsed only once a mode.

.include $ROOT/benches/split_circuit.spice
.tran 20p 5n

.control
set num_threads=1
save pchb sae0 xpath.rbl0 xpath.rblb0 xpath.rbl1 xpath.rblb1

* loop state lives in the constant plot, made before the first run
let worst = vector(2)
let mode_index = 0
let polarity = 0
let sign = 0
let before = 0
let after = 0
let late = 0
let step = 0
let steps = 0
let start = 0
let open_time = 0
let sense_time = 0
let smallest = 0
let run_split = 0
let worst_start = 0
let worst_sign = 0
let runs = 0
while mode_index lt 2
  alterparam mode = $&mode_index
  reset

* window from a run whose ripple edge falls after sense enable
  let late = 4.5n
  alter @vripple[pulse] = [ $&ripple_v -$&ripple_v $&late $&ripple_t $&ripple_t $&ripple_w $&ripple_p ]
  run
  meas tran open when v(pchb)=vhalf rise=1 from=$&edge_clock_c
  meas tran sense when v(sae0)=vhalf rise=1 from=$&edge_clock_c
  let open_time = open
  let sense_time = sense
  meas tran one_hi find v(xpath.rbl0) when v(sae0)=vhalf rise=1 
  meas tran one_lo find v(xpath.rblb0) when v(sae0)=vhalf rise=1
  meas tran zero_hi find v(xpath.rblb1) when v(sae0)=vhalf rise=1
  meas tran zero_lo find v(xpath.rbl1) when v(sae0)=vhalf rise=1
  let smallest = one_hi - one_lo
  if zero_hi - zero_lo lt smallest
    let smallest = zero_hi - zero_lo
  end
  let worst_start = 4.5n
  let worst_sign = -1
  let steps = floor((sense_time - open_time) / 0.1n) + 1

* each edge polarity across the window
  let polarity = 0
  while polarity lt 2
    let sign = 2 * polarity - 1
    let before = -sign * ripple_v
    let after = sign * ripple_v
    let step = 0
    while step lt steps
      let start = open_time + step * 0.1n - ripple_lead
      alter @vripple[pulse] = [ $&before $&after $&start $&ripple_t $&ripple_t $&ripple_w $&ripple_p ]
      run
      meas tran one_hi find v(xpath.rbl0) when v(sae0)=vhalf rise=1
      meas tran one_lo find v(xpath.rblb0) when v(sae0)=vhalf rise=1
      meas tran zero_hi find v(xpath.rblb1) when v(sae0)=vhalf rise=1
      meas tran zero_lo find v(xpath.rbl1) when v(sae0)=vhalf rise=1
      let runs = runs + 1
      let run_split = one_hi - one_lo
      if zero_hi - zero_lo lt run_split
        let run_split = zero_hi - zero_lo
      end
      let step_edge_ns = 1e9 * (start + ripple_lead - open_time)
      let step_split_mv = 1000 * run_split
      echo "ripple step: mode $&mode_index sign $&sign edge $&step_edge_ns ns split $&step_split_mv mV"
      if run_split lt smallest
        let smallest = run_split
        let worst_start = start
        let worst_sign = sign
      end
      let step = step + 1
    end
    let polarity = polarity + 1
  end
  let worst[mode_index] = 1000 * smallest
  let window_ns = 1e9 * (sense_time - open_time)
  let worst_edge_ns = 1e9 * worst_start
  if mode_index = 0
    echo "window_fast_ns = $&window_ns"
    echo "worst_fast_edge_ns = $&worst_edge_ns"
    echo "worst_fast_sign = $&worst_sign"
  else
    echo "window_robust_ns = $&window_ns"
    echo "worst_robust_edge_ns = $&worst_edge_ns"
    echo "worst_robust_sign = $&worst_sign"
  end
  let mode_index = mode_index + 1
end
let split_fast = worst[0]
let split_robust = worst[1]
echo "ripple_runs = $&runs"
echo "split_fast_mv = $&split_fast"
echo "split_robust_mv = $&split_robust"
.endc
.end

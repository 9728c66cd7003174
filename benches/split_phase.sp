* Esstash fast-mode split at sense enable with the ripple edge at one phase

* The two-port circuit, run once in fast mode with the ripple edge at single_edge_ns (the
* start of its 0.2 ns step, from the clock source's time origin) and of polarity
* single_sign, for mismatch runs. A whole-slice run takes too long for 20 samples, so this
* spread is that of ports 0 and 1 with ports 2 to 5 idle, not of the split bench's worst
* case.

.include $ROOT/benches/split_two_port.spice
.csparam single_edge_c = {single_edge_ns*1n}
.csparam single_sign_c = {single_sign}
.tran 20p 5n

.control
set num_threads=1
save pchb sae0 xpath.rbl0 xpath.rblb0 xpath.rbl1 xpath.rblb1
alterparam mode = 0
alterparam rsign = $&single_sign_c
alterparam rdelay = $&single_edge_c
reset
run
meas tran one_hi find v(xpath.rbl0) when v(sae0)=vhalf rise=1
meas tran one_lo find v(xpath.rblb0) when v(sae0)=vhalf rise=1
meas tran zero_hi find v(xpath.rblb1) when v(sae0)=vhalf rise=1
meas tran zero_lo find v(xpath.rbl1) when v(sae0)=vhalf rise=1
let single_split = one_hi - one_lo
if zero_hi - zero_lo lt single_split
  let single_split = zero_hi - zero_lo
end
let split_fast = 1000 * single_split
echo "split_fast_mv = $&split_fast"
.endc
.end

* Esstash write driver discharging a 16-cell write bitline pair
.csparam vhalf = {vdd/2}
.csparam v10 = {0.1*vdd}
.csparam v90 = {0.9*vdd}

* supply
Vdd VDD 0 {vdd}

* D is 1 for the first write pulse and 0 for the second, 50 ps edges at the sources
.include $ROOT/benches/pin_driver.spice
Vd s_d 0 PWL(0 {vdd} 2.5n {vdd} 2.55n 0)
Vwen s_wen 0 PWL(0 0 1n 0 1.05n {vdd} 1.8n {vdd} 1.85n 0 3.5n 0 3.55n {vdd} 4.3n {vdd} 4.35n 0)
Xpd s_d D VDD 0 pin_driver
Xpwen s_wen WEN VDD 0 pin_driver

Xdut D WEN WBL WBLB VDD 0 write_driver

* bitline loads: 16 write-pass drains, their cells off, and the write bitline wire of 16
* drawn bit cells (3.86 fF each in the cell's extraction)
XMWBL WBL 0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=16
XMWBLB WBLB 0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=16
XCWBL WBL 0 cparasitic C=62f
XCWBLB WBLB 0 cparasitic C=62f

.tran 5p 5n

.control
set num_threads=1
save v(wen) v(wbl) v(wblb)
run

* WEN at the driver pin to the falling line at 10 %
meas tran wen_one when v(wen)=vhalf rise=1
meas tran wen_zero when v(wen)=vhalf rise=2
meas tran wblb_low when v(wblb)=v10 fall=1
meas tran wbl_low when v(wbl)=v10 fall=1

* the other line must stay above 90 % while each pulse writes
meas tran wbl_min_one min v(wbl) from=0 to=3.4n
meas tran wblb_min_zero min v(wblb) from=$&wen_zero to=5n
let held_errors = 0
if wbl_min_one lt v90
  let held_errors = held_errors + 1
end
if wblb_min_zero lt v90
  let held_errors = held_errors + 1
end
echo "held_errors = $&held_errors"

let one = 1e9 * (wblb_low - wen_one)
let zero = 1e9 * (wbl_low - wen_zero)
let worst = max(one, zero)
echo "discharge_one_ns = $&one"
echo "discharge_zero_ns = $&zero"
if held_errors = 0
  echo "discharge_ns = $&worst"
end
.endc
.end

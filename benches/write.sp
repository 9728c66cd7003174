* Esstash write, port 0 to the far cell (entry 15, bit 5), timed from CLK falling

* WE, WA and WD are captured at CLK falling and are valid only in the 0.3 ns before it.
* The first write sets the cell to 0 without a measurement, so the power-up state
* cannot hide a missed write.

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vlow = {0.3*vdd}
.csparam vhigh = {0.7*vdd}
.csparam v10 = {0.1*vdd}
.csparam v90 = {0.9*vdd}

* supply
Vdd VDD 0 {vdd}

* stimulus through 50 ps bridges, 50 ohm and kit buffers
* CLK gets a buffer strong enough for the slice's clock input, so its pin edge lines up
* with the data pins' and each input's window holds at the pins.
.include $ROOT/benches/pin_driver.spice

Astimulus [d_clk d_we0 d_wa0_3 d_wa0_2 d_wa0_1 d_wa0_0 d_wd0] stimulus
.model stimulus d_source(input_file="$ROOT/tests/cases/write.vec")
Abridge [d_clk d_we0 d_wa0_3 d_wa0_2 d_wa0_1 d_wa0_0 d_wd0] [s_clk s_we0 s_wa0_3 s_wa0_2 s_wa0_1 s_wa0_0 s_wd0] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xpwe0 s_we0 WE0 VDD 0 pin_driver
Xpwa03 s_wa0_3 WA03 VDD 0 pin_driver
Xpwa02 s_wa0_2 WA02 VDD 0 pin_driver
Xpwa01 s_wa0_1 WA01 VDD 0 pin_driver
Xpwa00 s_wa0_0 WA00 VDD 0 pin_driver
Xpwd0 s_wd0 WD0 VDD 0 pin_driver

* clock and registers
* The slice's other 16 falling-edge and 39 rising-edge registers load the clock.
Xclock CLK CLKR CLKF VDD 0 esstash_clock
Xwe0 WE0 CLKF WEQ0 WEQB0 VDD 0 in_reg
Xwa0 WA03 WA02 WA01 WA00 CLKF WAQ03 WAQ02 WAQ01 WAQ00 VDD 0 esstash_reg4
Xwd0 WD0 CLKF WDQ0 WDQB0 VDD 0 in_reg
Xfallingload 0 CLKF FLQ FLQB VDD 0 in_reg m=16
Xrisingload 0 CLKR RLQ RLQB VDD 0 in_reg m=39

* timing, fast mode, no restore
Xtiming CLKR 0 0 WLEN SAE PCHB CKEN WWEN VDD 0 timing
XCSAE SAE 0 cparasitic C=80f
XCPCHB PCHB 0 cparasitic C=80f

* write decoder and pulse of port 0, with port 1's loads on WWEN
Xdec0 WAQ03 WAQ02 WAQ01 WAQ00 WEQ0 WWEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ VDD 0 row_decoder
Xdec1 0 0 0 0 0 WWEN
+ NC15 NC14 NC13 NC12 NC11 NC10 NC9 NC8 NC7 NC6 NC5 NC4 NC3 NC2 NC1 NC0
+ VDD 0 row_decoder
Xwen0 WEN0 WEQ0 WWEN VDD 0 sg13g2_and2_2
Xwen1 WEN1 0 WWEN VDD 0 sg13g2_and2_2

* write wordline loads: row 15 has bit 5 in full, the others are lumped
Xrow15 0 0 0 0 0 0 0 WL15 0 esstash_row_load cells=5
Xrow14 0 0 0 0 0 0 0 WL14 0 esstash_row_load cells=6
Xrow13 0 0 0 0 0 0 0 WL13 0 esstash_row_load cells=6
Xrow12 0 0 0 0 0 0 0 WL12 0 esstash_row_load cells=6
Xrow11 0 0 0 0 0 0 0 WL11 0 esstash_row_load cells=6
Xrow10 0 0 0 0 0 0 0 WL10 0 esstash_row_load cells=6
Xrow9 0 0 0 0 0 0 0 WL9 0 esstash_row_load cells=6
Xrow8 0 0 0 0 0 0 0 WL8 0 esstash_row_load cells=6
Xrow7 0 0 0 0 0 0 0 WL7 0 esstash_row_load cells=6
Xrow6 0 0 0 0 0 0 0 WL6 0 esstash_row_load cells=6
Xrow5 0 0 0 0 0 0 0 WL5 0 esstash_row_load cells=6
Xrow4 0 0 0 0 0 0 0 WL4 0 esstash_row_load cells=6
Xrow3 0 0 0 0 0 0 0 WL3 0 esstash_row_load cells=6
Xrow2 0 0 0 0 0 0 0 WL2 0 esstash_row_load cells=6
Xrow1 0 0 0 0 0 0 0 WL1 0 esstash_row_load cells=6
Xrow0 0 0 0 0 0 0 0 WL0 0 esstash_row_load cells=6

* far cell and its column
Xbit15 0 0 0 0 0 0 0 WL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD WBL0 VDD WBLB0 0 0 0 0 0 0 0 0 VDD 0 rat_bit
Xcolumn VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD WBL0 VDD WBLB0 0 esstash_column_load cells=15
Xdriver0 WDQ0 WEN0 WBL0 WBLB0 VDD 0 write_driver

.ic v(xbit15.q)={vdd} v(xbit15.qb)=0
.tran 50p 45n

.control
set num_threads=1
run

* falling edges of CLK at the pin that capture writes 2, 3 and 5
meas tran edge2 when v(clk)=vhalf fall=1 from=17.5n
meas tran edge3 when v(clk)=vhalf fall=1 from=23.5n
meas tran edge5 when v(clk)=vhalf fall=1 from=35.5n

* cell after each cycle: 0 1 0, held 0 while entry 14 is written, 1 1
meas tran qc1 find v(xbit15.q) at=14.9n
meas tran qc2 find v(xbit15.q) at=20.9n
meas tran qc3 find v(xbit15.q) at=26.9n
meas tran qc4 find v(xbit15.q) at=32.9n
meas tran qc5 find v(xbit15.q) at=38.9n
meas tran qc6 find v(xbit15.q) at=44.9n
let write_errors = 0
if qc1 gt vlow
  let write_errors = write_errors + 1
end
if qc2 lt vhigh
  let write_errors = write_errors + 1
end
if qc3 gt vlow
  let write_errors = write_errors + 1
end
if qc4 gt vlow
  let write_errors = write_errors + 1
end
if qc5 lt vhigh
  let write_errors = write_errors + 1
end
if qc6 lt vhigh
  let write_errors = write_errors + 1
end
echo "write_errors = $&write_errors"

* capturing edge to the storage node at 90 % of its new level
meas tran done2 when v(xbit15.q)=v90 rise=1 from=$&edge2
meas tran done3 when v(xbit15.q)=v10 fall=1 from=$&edge3
meas tran done5 when v(xbit15.q)=v90 rise=1 from=$&edge5
let times = vector(3)
let times[0] = 1e9 * (done2 - edge2)
let times[1] = 1e9 * (done3 - edge3)
let times[2] = 1e9 * (done5 - edge5)
let worst = vecmax(times)
if write_errors = 0
  echo "write_ns = $&worst"
end
.endc
.end

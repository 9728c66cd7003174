* Esstash write, port 0 into entries 15 and 0 of the critical column, timed from CLK falling

* WE, WA and WD go straight from the pins to the decoder and the write driver, and are
* valid only from 0.3 ns before CLK falls until 0.25 ns before the next rising edge, with
* the opposite value outside. Port 0 writes entries 15 and 0 in turn, so every write
* switches all four address bits and flips its cell while the other real cell must hold.
* The first cycle writes nothing, so the power-up state cannot hide a missed write.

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

* clock, with the slice's 39 read-side latches on it
Xclock CLK CLKR VDD 0 esstash_clock
Xlatchload 0 CLKR LQ VDD 0 in_latch m=39

* timing in fast mode, no read and no restore; the checkpoint drivers load CKEN
Xtiming CLKR 0 0 0 0 0 0 0 0 0 WLEN SAE5 SAE4 SAE3 SAE2 SAE1 SAE0 PCHB CKEN WWEN VDD 0 timing
Xckpthi 0 0 0 0 0 0 0 0 CKEN AH3 AH2 AH1 AH0 RH3 RH2 RH1 RH0 RESTORING RESTORING_LOW VDD 0 ckpt_driver
Xckptlo 0 0 0 0 0 0 0 0 CKEN AL3 AL2 AL1 AL0 RL3 RL2 RL1 RL0 RESTORING RESTORING_LOW VDD 0 ckpt_driver

* write decoder and pulse of port 0, with port 1's loads on WWEN
Xdec0 WA03 WA02 WA01 WA00 WE0 WWEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ VDD 0 row_decoder
Xdec1 0 0 0 0 0 WWEN
+ NC15 NC14 NC13 NC12 NC11 NC10 NC9 NC8 NC7 NC6 NC5 NC4 NC3 NC2 NC1 NC0
+ VDD 0 row_decoder
Xwen0 WEN0 WE0 WWEN VDD 0 sg13g2_and2_2
Xwen1 WEN1 0 WWEN VDD 0 sg13g2_and2_2

* write wordline loads: rows 15 and 0 have bit 5 in full, the others are lumped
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
Xrow0 0 0 0 0 0 0 0 WL0 0 esstash_row_load cells=5

* entries 15 and 0 in full, the others as drains on the write bitlines
Xbit15 0 0 0 0 0 0 0 WL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD WBL0 VDD WBLB0 0 0 0 0 0 0 0 0 VDD 0 rat_bit
Xbit0 0 0 0 0 0 0 0 WL0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD WBL0 VDD WBLB0 0 0 0 0 0 0 0 0 VDD 0 rat_bit
Xcolumn VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD WBL0 VDD WBLB0 0 esstash_column_load cells=14
Xdriver0 WD0 WEN0 WBL0 WBLB0 VDD 0 write_driver

.ic v(xbit15.q)={vdd} v(xbit15.qb)=0 v(xbit0.q)=0 v(xbit0.qb)={vdd}
.tran 50p 45n

.control
set num_threads=1
run

* falling and rising edges of CLK at the pin
let falls = vector(7)
let rises = vector(7)
let cycle = 0
while cycle lt 7
  let from = (5.5 + 6 * cycle) * 1e-9
  meas tran edge when v(clk)=vhalf fall=1 from=$&from
  let falls[cycle] = edge
  let from = (8.5 + 6 * cycle) * 1e-9
  let rises[cycle] = 45n
  if cycle lt 6
    meas tran edge when v(clk)=vhalf rise=1 from=$&from
    let rises[cycle] = edge
  end
  let cycle = cycle + 1
end

* both cells after each cycle
compose q15_after values 1 0 0 1 1 0 0
compose q0_after values 0 0 1 1 0 0 0
let write_errors = 0
let cycle = 0
while cycle lt 7
  let at = rises[cycle] - 0.1n
  meas tran q15 find v(xbit15.q) at=$&at
  meas tran q0 find v(xbit0.q) at=$&at
  let write_errors = write_errors + q15_after[cycle] * (q15 lt vhigh) + (1 - q15_after[cycle]) * (q15 gt vlow)
  let write_errors = write_errors + q0_after[cycle] * (q0 lt vhigh) + (1 - q0_after[cycle]) * (q0 gt vlow)
  let cycle = cycle + 1
end
echo "write_errors = $&write_errors"

* writes of cycles 1 to 5: falling edge to the storage node at 90 % of its new level, and
* the selected wordline below 10 % of VDD before the inputs may change
compose target values 0 15 0 15 0 15 0
let worst = 0
let margin = 1000
let cycle = 1
while cycle lt 6
  let edge = falls[cycle]
  let hold = rises[cycle] - 0.25n
  if target[cycle] = 15
    meas tran wloff when v(wl15)=v10 fall=1 from=$&edge
    if q15_after[cycle] = 1
      meas tran done when v(xbit15.q)=v90 rise=1 from=$&edge
    else
      meas tran done when v(xbit15.q)=v10 fall=1 from=$&edge
    end
  else
    meas tran wloff when v(wl0)=v10 fall=1 from=$&edge
    if q0_after[cycle] = 1
      meas tran done when v(xbit0.q)=v90 rise=1 from=$&edge
    else
      meas tran done when v(xbit0.q)=v10 fall=1 from=$&edge
    end
  end
  let worst = max(worst, 1e9 * (done - edge))
  let margin = min(margin, 1e9 * (hold - wloff))
  let cycle = cycle + 1
end
if write_errors = 0
  echo "write_ns = $&worst"
  echo "write_pulse_margin_ns = $&margin"
end
.endc
.end

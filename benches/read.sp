* Esstash read access, port 0 on the critical column, fast and robust mode

* Entry 15 of bit 5 holds 1 and entry 14 holds 0, so every read after the first changes
* RD0. Port 1 reads in some cycles and idles in others while port 0 reads, and its RD
* must hold. Every captured input is valid only in the 0.3 ns before its edge.

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vlow = {0.3*vdd}
.csparam vhigh = {0.7*vdd}
.csparam v10 = {0.1*vdd}
.csparam vsupply = {vdd}

* supply
Vdd VDD 0 {vdd}

* stimulus through 50 ps bridges, 50 ohm and kit buffers
* CLK gets a buffer strong enough for the slice's clock input, so its pin edge lines up
* with the data pins' and each input's window holds at the pins.
.include $ROOT/benches/pin_driver.spice

Astimulus [d_clk d_mode d_re0 d_re1 d_ra0_3 d_ra0_2 d_ra0_1 d_ra0_0 d_ra1_3 d_ra1_2 d_ra1_1 d_ra1_0] stimulus
.model stimulus d_source(input_file="$ROOT/tests/cases/read.vec")
Abridge [d_clk d_mode d_re0 d_re1 d_ra0_3 d_ra0_2 d_ra0_1 d_ra0_0 d_ra1_3 d_ra1_2 d_ra1_1 d_ra1_0]
+ [s_clk s_mode s_re0 s_re1 s_ra0_3 s_ra0_2 s_ra0_1 s_ra0_0 s_ra1_3 s_ra1_2 s_ra1_1 s_ra1_0] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xpmode s_mode MODE VDD 0 pin_driver
Xpre0 s_re0 RE0 VDD 0 pin_driver
Xpre1 s_re1 RE1 VDD 0 pin_driver
Xpra03 s_ra0_3 RA03 VDD 0 pin_driver
Xpra02 s_ra0_2 RA02 VDD 0 pin_driver
Xpra01 s_ra0_1 RA01 VDD 0 pin_driver
Xpra00 s_ra0_0 RA00 VDD 0 pin_driver
Xpra13 s_ra1_3 RA13 VDD 0 pin_driver
Xpra12 s_ra1_2 RA12 VDD 0 pin_driver
Xpra11 s_ra1_1 RA11 VDD 0 pin_driver
Xpra10 s_ra1_0 RA10 VDD 0 pin_driver

* clock and registers
* The slice's other 28 rising-edge and 22 falling-edge registers load the clock.
Xclock CLK CLKR CLKF VDD 0 esstash_clock
Xra0 RA03 RA02 RA01 RA00 CLKR RAQ03 RAQ02 RAQ01 RAQ00 VDD 0 esstash_reg4
Xra1 RA13 RA12 RA11 RA10 CLKR RAQ13 RAQ12 RAQ11 RAQ10 VDD 0 esstash_reg4
Xre0 RE0 CLKR REQ0 REQB0 VDD 0 in_reg
Xre1 RE1 CLKR REQ1 REQB1 VDD 0 in_reg
Xmode MODE CLKR MODEQ MODEQB VDD 0 in_reg
Xrisingload 0 CLKR RLQ RLQB VDD 0 in_reg m=28
Xfallingload 0 CLKF FLQ FLQB VDD 0 in_reg m=22

* timing, no restore in this bench
Xtiming CLKR MODEQ 0 WLEN SAE PCHB CKEN WWEN VDD 0 timing
XCSAE SAE 0 cparasitic C=80f
XCPCHB PCHB 0 cparasitic C=80f

* read path of ports 0 and 1, checkpoint lines idle
.include $ROOT/benches/read_path.spice
Xpath RAQ03 RAQ02 RAQ01 RAQ00 REQ0 RAQ13 RAQ12 RAQ11 RAQ10 REQ1 WLEN PCHB SAE
+ 0 0 0 0 0 0 0 0 RD0 RD1 VDD 0 esstash_read_path

.ic v(xpath.xbit15.q)={vdd} v(xpath.xbit15.qb)=0 v(xpath.xbit14.q)=0 v(xpath.xbit14.qb)={vdd}
* The operating point of this circuit failed to converge at tt, and a failed operating point
* leaves the digital stimulus at X for the whole run. The bench therefore starts with uic
* from the supply on and every node at 0 but the two stored cells, and its first cycle,
* which is not timed, powers the registers and the timing block up.
.tran 50p 57n uic

.control
set num_threads=1
run

* rising edges of CLK at the pin, cycles 2 to 6
meas tran edge2 when v(clk)=vhalf rise=1 from=14.5n
meas tran edge3 when v(clk)=vhalf rise=1 from=20.5n
meas tran edge4 when v(clk)=vhalf rise=1 from=26.5n
meas tran edge5 when v(clk)=vhalf rise=1 from=34.5n
meas tran edge6 when v(clk)=vhalf rise=1 from=42.5n

* RD after each cycle
meas tran rd0c1 find v(rd0) at=14.9n
meas tran rd0c2 find v(rd0) at=20.9n
meas tran rd0c3 find v(rd0) at=26.9n
meas tran rd0c4 find v(rd0) at=34.9n
meas tran rd0c5 find v(rd0) at=42.9n
meas tran rd0c6 find v(rd0) at=50.9n
meas tran rd1c1 find v(rd1) at=14.9n
meas tran rd1c2 find v(rd1) at=20.9n
meas tran rd1c3 find v(rd1) at=26.9n
meas tran rd1c4 find v(rd1) at=34.9n
meas tran rd1c5 find v(rd1) at=42.9n
meas tran rd1c6 find v(rd1) at=50.9n

* expected: port 0 reads 1 0 1 0 1 0, port 1 reads 0, holds, reads 1, holds twice, reads 0
let high = vhigh
let low = vlow
let read_errors = 0
if rd0c1 lt high
  let read_errors = read_errors + 1
end
if rd0c2 gt low
  let read_errors = read_errors + 1
end
if rd0c3 lt high
  let read_errors = read_errors + 1
end
if rd0c4 gt low
  let read_errors = read_errors + 1
end
if rd0c5 lt high
  let read_errors = read_errors + 1
end
if rd0c6 gt low
  let read_errors = read_errors + 1
end
if rd1c1 gt low
  let read_errors = read_errors + 1
end
if rd1c2 gt low
  let read_errors = read_errors + 1
end
if rd1c3 lt high
  let read_errors = read_errors + 1
end
if rd1c4 lt high
  let read_errors = read_errors + 1
end
if rd1c5 lt high
  let read_errors = read_errors + 1
end
if rd1c6 gt low
  let read_errors = read_errors + 1
end
echo "read_errors = $&read_errors"

* access from the CLK pin to RD0 at VDD/2, one read of each value in each mode
meas tran rd2 when v(rd0)=vhalf fall=1 from=$&edge2
meas tran rd3 when v(rd0)=vhalf rise=1 from=$&edge3
meas tran rd4 when v(rd0)=vhalf fall=1 from=$&edge4
meas tran rd5 when v(rd0)=vhalf rise=1 from=$&edge5
meas tran rd6 when v(rd0)=vhalf fall=1 from=$&edge6
let fast = vector(2)
let fast[0] = 1e9 * (rd2 - edge2)
let fast[1] = 1e9 * (rd3 - edge3)
let robust = vector(3)
let robust[0] = 1e9 * (rd4 - edge4)
let robust[1] = 1e9 * (rd5 - edge5)
let robust[2] = 1e9 * (rd6 - edge6)
let access_fast = vecmax(fast)
let access_robust = vecmax(robust)

* split at sense enable and latch resolution, the two fast-mode reads
* A read of 0 pulls RBL0 and then the latch node SA low, a read of 1 RBLB0 and SAB.
meas tran sae2 when v(sae)=vhalf rise=1 from=$&edge2
meas tran sae3 when v(sae)=vhalf rise=1 from=$&edge3
meas tran bl2 find v(xpath.rbl0) at=$&sae2
meas tran blb2 find v(xpath.rblb0) at=$&sae2
meas tran bl3 find v(xpath.rbl0) at=$&sae3
meas tran blb3 find v(xpath.rblb0) at=$&sae3
meas tran latch2 when v(xpath.xsa0.sa)=v10 fall=1 from=$&sae2
meas tran latch3 when v(xpath.xsa0.sab)=v10 fall=1 from=$&sae3
let split = vector(2)
let split[0] = 1000 * (blb2 - bl2)
let split[1] = 1000 * (bl3 - blb3)
let resolve = vector(2)
let resolve[0] = 1e9 * (latch2 - sae2)
let resolve[1] = 1e9 * (latch3 - sae3)
let split_sae_fast = vecmin(split)
let sense_resolve = vecmax(resolve)

* kickback: the lowest level of the high bitline from sense enable to the precharge, in % of VDD
meas tran precharge2 when v(pchb)=vhalf fall=1 from=$&sae2
meas tran precharge3 when v(pchb)=vhalf fall=1 from=$&sae3
meas tran high2 min v(xpath.rblb0) from=$&sae2 to=$&precharge2
meas tran high3 min v(xpath.rbl0) from=$&sae3 to=$&precharge3
let high_line = vector(2)
let high_line[0] = 100 * high2 / vsupply
let high_line[1] = 100 * high3 / vsupply
let sense_high_line = vecmin(high_line)

if read_errors = 0
  echo "access_fast_ns = $&access_fast"
  echo "access_robust_ns = $&access_robust"
  echo "split_sae_fast_mv = $&split_sae_fast"
  echo "sense_resolve_ns = $&sense_resolve"
  echo "sense_high_line_pct = $&sense_high_line"
end
.endc
.end

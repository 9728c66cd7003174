* Esstash read access, ports 0 and 1 on the critical column, fast and robust mode

* Entry 15 of bit 5 holds 1 and entry 0 holds 0, and port 0 alternates between them, so
* every read switches all four address bits and changes RD0. Port 1 reads in some cycles
* and idles in others, and its RD must hold. Cycle 4 restores checkpoint 0, which holds
* the opposite data in both cells, and cycle 5 reads the restored entries. Every input is
* valid only in the 0.3 ns before its edge and opposite outside it.

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vlow = {0.3*vdd}
.csparam vhigh = {0.7*vdd}
.csparam v10 = {0.1*vdd}
.csparam v90 = {0.9*vdd}
.csparam vsupply = {vdd}

* supply
Vdd VDD 0 {vdd}

* stimulus through 50 ps bridges, 50 ohm and kit buffers
* CLK gets a buffer strong enough for the slice's clock input, so its pin edge lines up
* with the data pins' and each input's window holds at the pins.
.include $ROOT/benches/pin_driver.spice

Astimulus [d_clk d_mode d_re0 d_re1 d_ra0_3 d_ra0_2 d_ra0_1 d_ra0_0 d_ra1_3 d_ra1_2 d_ra1_1 d_ra1_0
+ d_rs3 d_rs2 d_rs1 d_rs0] stimulus
.model stimulus d_source(input_file="$ROOT/tests/cases/read.vec")
Abridge [d_clk d_mode d_re0 d_re1 d_ra0_3 d_ra0_2 d_ra0_1 d_ra0_0 d_ra1_3 d_ra1_2 d_ra1_1 d_ra1_0
+ d_rs3 d_rs2 d_rs1 d_rs0]
+ [s_clk s_mode s_re0 s_re1 s_ra0_3 s_ra0_2 s_ra0_1 s_ra0_0 s_ra1_3 s_ra1_2 s_ra1_1 s_ra1_0
+ s_rs3 s_rs2 s_rs1 s_rs0] bridge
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
Xprs3 s_rs3 RS3 VDD 0 pin_driver
Xprs2 s_rs2 RS2 VDD 0 pin_driver
Xprs1 s_rs1 RS1 VDD 0 pin_driver
Xprs0 s_rs0 RS0 VDD 0 pin_driver

* clock and latches; the slice's other 24 latches load the clock
Xclock CLK CLKR VDD 0 esstash_clock
Xra0 RA03 RA02 RA01 RA00 CLKR RAQ03 RAQ02 RAQ01 RAQ00 VDD 0 esstash_latch4
Xra1 RA13 RA12 RA11 RA10 CLKR RAQ13 RAQ12 RAQ11 RAQ10 VDD 0 esstash_latch4
Xrs RS3 RS2 RS1 RS0 CLKR RI3 RI2 RI1 RI0 VDD 0 esstash_latch4
Xre0 RE0 CLKR REQ0 VDD 0 in_latch
Xre1 RE1 CLKR REQ1 VDD 0 in_latch
Xmode MODE CLKR MODEQ VDD 0 in_latch
Xlatchload 0 CLKR LQ VDD 0 in_latch m=24

* timing with the slice's line loads; ports 2 to 5 idle
Xtiming CLKR MODEQ 0 0 0 0 REQ1 REQ0 RESTORING RESTORING_LOW WLEN
+ SAE5 SAE4 SAE3 SAE2 SAE1 SAE0 PCHB CKEN WWEN VDD 0 timing
XCPCHB PCHB 0 cparasitic C=80f
XCSAE5 SAE5 0 cparasitic C=20f
XCSAE4 SAE4 0 cparasitic C=20f
XCSAE3 SAE3 0 cparasitic C=20f
XCSAE2 SAE2 0 cparasitic C=20f
XCSAE1 SAE1 0 cparasitic C=20f
XCSAE0 SAE0 0 cparasitic C=20f
Xwwload 0 0 0 0 0 WWEN
+ NW15 NW14 NW13 NW12 NW11 NW10 NW9 NW8 NW7 NW6 NW5 NW4 NW3 NW2 NW1 NW0 VDD 0 row_decoder m=2
Xwenload WENL 0 WWEN VDD 0 sg13g2_and2_2 m=12

* checkpoint lines: entry 15 sits on the upper half comb and entry 0 on the lower one, each
* with 47 more cells; the allocate latches are among the clock load and hold 0
Xckpthi 0 0 0 0 RI3 RI2 RI1 RI0 CKEN ALHI3 ALHI2 ALHI1 ALHI0 RSHI3 RSHI2 RSHI1 RSHI0
+ RESTORING RESTORING_LOW VDD 0 ckpt_driver
Xckptlo 0 0 0 0 RI3 RI2 RI1 RI0 CKEN ALLO3 ALLO2 ALLO1 ALLO0 RSLO3 RSLO2 RSLO1 RSLO0
+ RESTORING RESTORING_LOW VDD 0 ckpt_driver
XCALHI3 ALHI3 0 cparasitic C=18f
XCALHI2 ALHI2 0 cparasitic C=18f
XCALHI1 ALHI1 0 cparasitic C=18f
XCALHI0 ALHI0 0 cparasitic C=18f
XCRSHI3 RSHI3 0 cparasitic C=18f
XCRSHI2 RSHI2 0 cparasitic C=18f
XCRSHI1 RSHI1 0 cparasitic C=18f
XCRSHI0 RSHI0 0 cparasitic C=18f
XCALLO3 ALLO3 0 cparasitic C=18f
XCALLO2 ALLO2 0 cparasitic C=18f
XCALLO1 ALLO1 0 cparasitic C=18f
XCALLO0 ALLO0 0 cparasitic C=18f
XCRSLO3 RSLO3 0 cparasitic C=18f
XCRSLO2 RSLO2 0 cparasitic C=18f
XCRSLO1 RSLO1 0 cparasitic C=18f
XCRSLO0 RSLO0 0 cparasitic C=18f
Xresthi 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ ALHI3 ALHI2 ALHI1 ALHI0 RSHI3 RSHI2 RSHI1 RSHI0 VDD 0 rat_bit m=47
Xrestlo 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ ALLO3 ALLO2 ALLO1 ALLO0 RSLO3 RSLO2 RSLO1 RSLO0 VDD 0 rat_bit m=47

* read path of ports 0 and 1
.include $ROOT/benches/read_path.spice
Xpath RAQ03 RAQ02 RAQ01 RAQ00 REQ0 RAQ13 RAQ12 RAQ11 RAQ10 REQ1 WLEN PCHB SAE5 SAE4 SAE3 SAE2 SAE1 SAE0
+ ALHI3 ALHI2 ALHI1 ALHI0 RSHI3 RSHI2 RSHI1 RSHI0 ALLO3 ALLO2 ALLO1 ALLO0 RSLO3 RSLO2 RSLO1 RSLO0
+ RD0 RD1 VDD 0 esstash_read_path

* stored data: checkpoint 0 holds the opposite of each main cell, the others the same
.ic v(xpath.xbit15.q)={vdd} v(xpath.xbit15.qb)=0 v(xpath.xbit15.cq[0])=0 v(xpath.xbit15.cqb[0])={vdd}
+ v(xpath.xbit15.cq[1])={vdd} v(xpath.xbit15.cqb[1])=0 v(xpath.xbit15.cq[2])={vdd} v(xpath.xbit15.cqb[2])=0
+ v(xpath.xbit15.cq[3])={vdd} v(xpath.xbit15.cqb[3])=0
.ic v(xpath.xbit0.q)=0 v(xpath.xbit0.qb)={vdd} v(xpath.xbit0.cq[0])={vdd} v(xpath.xbit0.cqb[0])=0
+ v(xpath.xbit0.cq[1])=0 v(xpath.xbit0.cqb[1])={vdd} v(xpath.xbit0.cq[2])=0 v(xpath.xbit0.cqb[2])={vdd}
+ v(xpath.xbit0.cq[3])=0 v(xpath.xbit0.cqb[3])={vdd}
.ic v(xresthi.q)={vdd} v(xresthi.qb)=0 v(xresthi.cq[0])=0 v(xresthi.cqb[0])={vdd}
.ic v(xrestlo.q)=0 v(xrestlo.qb)={vdd} v(xrestlo.cq[0])={vdd} v(xrestlo.cqb[0])=0
* The bench starts with uic from the supply on and every node at 0 but the stored cells,
* because a failed operating point leaves the digital stimulus at X for the whole run. The
* first cycle is not timed; it powers the latches and the timing block up.
.tran 50p 75n uic

.control
set num_threads=1
run

* rising edges of CLK at the pin; cycle k runs from edges[k] to edges[k + 1]
compose starts values 2.5n 8.5n 14.5n 20.5n 26.5n 32.5n 38.5n 44.5n 52.5n 60.5n 68.5n
let edges = vector(12)
let cycle = 0
while cycle lt 11
  let from = starts[cycle]
  meas tran edge when v(clk)=vhalf rise=1 from=$&from
  let edges[cycle] = edge
  let cycle = cycle + 1
end
let edges[11] = 74.9n

* RD at the end of cycles 1 to 10 and its crossings of VDD/2 in cycles 2 to 10; a glitch
* past VDD/2 or a wrong value is a read error (cycle 0 powers up and is not checked)
compose rd0_after values 0 1 0 1 1 0 1 0 1 0 0
compose rd1_after values 0 0 0 1 1 1 1 0 0 1 1
let read_errors = 0
let rd0_level = v(rd0) gt vhalf
let rd1_level = v(rd1) gt vhalf
let points = length(time)
let rd0_steps = abs(rd0_level[1,points-1] - rd0_level[0,points-2])
let rd1_steps = abs(rd1_level[1,points-1] - rd1_level[0,points-2])
let step_time = time[1,points-1]
let cycle = 1
while cycle lt 11
  let at = edges[cycle + 1] - 0.1n
  meas tran rd0_end find v(rd0) at=$&at
  meas tran rd1_end find v(rd1) at=$&at
  let read_errors = read_errors + rd0_after[cycle] * (rd0_end lt vhigh) + (1 - rd0_after[cycle]) * (rd0_end gt vlow)
  let read_errors = read_errors + rd1_after[cycle] * (rd1_end lt vhigh) + (1 - rd1_after[cycle]) * (rd1_end gt vlow)
  if cycle gt 1
    let inside = (step_time gt edges[cycle]) * (step_time le edges[cycle + 1])
    let rd0_count = floor(mean(rd0_steps * inside) * length(inside) + 0.5)
    let rd1_count = floor(mean(rd1_steps * inside) * length(inside) + 0.5)
    let read_errors = read_errors + abs(rd0_count - abs(rd0_after[cycle] - rd0_after[cycle - 1]))
    let read_errors = read_errors + abs(rd1_count - abs(rd1_after[cycle] - rd1_after[cycle - 1]))
  end
  let cycle = cycle + 1
end
echo "read_errors = $&read_errors"

* time any wordline of ports 0 and 1 is above 10 % of VDD while PCHB is below 90 %
let on = 0 * time
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let on = on + (v(xpath.wl{$row}p0) gt v10) + (v(xpath.wl{$row}p1) gt v10)
end
let overlap = (on gt 0) * (v(pchb) lt v90)
let from = edges[1]
meas tran overlap_s integ overlap from=$&from to=74.9n
let overlap_ns = 1e9 * overlap_s

* every read of port 0 that changes RD0: access from the CLK pin to RD0 at VDD/2, fast
* mode in cycles 2, 3, 5 (the first read after the restore) and 6, robust in 7, 8 and 9
compose reads values 2 3 5 6 7 8 9
compose fast values 1 1 1 1 0 0 0
let split_sae_fast = 1
let sense_high_line = 200
let sense_high_line_robust = 200
let swing_fast = 0
let index = 0
while index lt 7
  let cycle = reads[index]
  let edge = edges[cycle]
  let next = edges[cycle + 1]
  if rd0_after[cycle] = 1
    meas tran rd when v(rd0)=vhalf rise=1 from=$&edge
  else
    meas tran rd when v(rd0)=vhalf fall=1 from=$&edge
  end
  let access = 1e9 * (rd - edge)
  if read_errors = 0
    if fast[index] = 1
      echo "access_fast_ns = $&access"
    else
      echo "access_robust_ns = $&access"
    end
  end

* split at sense enable; a read of 1 pulls RBLB0, a read of 0 RBL0
  meas tran sense when v(sae0)=vhalf rise=1 from=$&edge
  meas tran bl find v(xpath.rbl0) at=$&sense
  meas tran blb find v(xpath.rblb0) at=$&sense
  let split = rd0_after[cycle] * (bl - blb) + (1 - rd0_after[cycle]) * (blb - bl)

* the high bitline from sense enable to the start of the precharge (PCHB through 90 % of
* VDD), as a share of VDD; the equaliser's dip after that is not the latch's kickback. In
* a robust read the neighbouring ports' falling bitlines also pull it, so robust reads
* are printed apart.
  meas tran precharge when v(pchb)=v90 fall=1 from=$&sense
  if rd0_after[cycle] = 1
    meas tran high min v(xpath.rbl0) from=$&sense to=$&precharge
    meas tran low min v(xpath.rblb0) from=$&edge to=$&next
  else
    meas tran high min v(xpath.rblb0) from=$&sense to=$&precharge
    meas tran low min v(xpath.rbl0) from=$&edge to=$&next
  end
  if fast[index] = 1
    let sense_high_line = min(sense_high_line, 100 * high / vsupply)
    let split_sae_fast = min(split_sae_fast, split)
    let swing_fast = max(swing_fast, vsupply - low)
  else
    let sense_high_line_robust = min(sense_high_line_robust, 100 * high / vsupply)
  end
  let index = index + 1
end
let split_sae_fast_mv = 1000 * split_sae_fast

if read_errors = 0
  echo "split_sae_fast_mv = $&split_sae_fast_mv"
  echo "swing_fast_v = $&swing_fast"
  echo "sense_high_line_pct = $&sense_high_line"
  echo "sense_high_line_robust_pct = $&sense_high_line_robust"
  echo "overlap_ns = $&overlap_ns"
end
.endc
.end

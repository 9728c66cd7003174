* Two-port split circuit: ports 0 and 1 read entries 15 and 0 while checkpoint 0 is allocated,
* ports 2 to 5 idle and only entries 15 and 0 of the column drawn in full
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.param mode = 0
.param rdelay = 0.3n
.param rsign = -1
.csparam ripple_lead = {ripple_edge_ns*0.5n}
.csparam ripple_v = {ripple_vpp/2}
.csparam ripple_t = {ripple_edge_ns*1n}
.csparam ripple_w = {0.5e-6/ripple_mhz - ripple_edge_ns*1n}
.csparam ripple_p = {1e-6/ripple_mhz}
.param edge_clock = 2n
.csparam edge_clock_c = {edge_clock}

* supply with ripple behind 0.5 ohm
* KLU gave the same split as the default solver at ss, in 30 % less time.
.option klu
Vdd VDDS 0 {vdd}
Vripple VDDS VDDR PULSE({-rsign*ripple_vpp/2} {rsign*ripple_vpp/2} {rdelay}
+ {ripple_edge_ns*1n} {ripple_edge_ns*1n} {0.5e-6/ripple_mhz - ripple_edge_ns*1n} {1e-6/ripple_mhz})
Rsupply VDDR VDD {supply_ohm}

* stimulus through 50 ohm and kit buffers
.include $ROOT/benches/pin_driver.spice
Vclk s_clk 0 PWL(0 0 {edge_clock} 0 {edge_clock + 50p} {vdd})
Vhigh s_high 0 {vdd}
Vlow s_low 0 0
Vmode s_mode 0 {mode*vdd}
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xpmode s_mode MODE VDD 0 pin_driver
Xphigh s_high HIGH VDD 0 pin_driver
Xplow s_low LOW VDD 0 pin_driver

* clock and latches: port 0 reads 15, port 1 reads 0, allocate checkpoint 0
Xclock CLK CLKR VDD 0 esstash_clock
Xra0 HIGH HIGH HIGH HIGH CLKR RAQ03 RAQ02 RAQ01 RAQ00 VDD 0 esstash_latch4
Xra1 LOW LOW LOW LOW CLKR RAQ13 RAQ12 RAQ11 RAQ10 VDD 0 esstash_latch4
Xre0 HIGH CLKR REQ0 VDD 0 in_latch
Xre1 HIGH CLKR REQ1 VDD 0 in_latch
Xmode MODE CLKR MODEQ VDD 0 in_latch
Xalloc LOW LOW LOW HIGH CLKR AI3 AI2 AI1 AI0 VDD 0 esstash_latch4
Xrestore LOW LOW LOW LOW CLKR RI3 RI2 RI1 RI0 VDD 0 esstash_latch4
Xlatchload 0 CLKR LQ VDD 0 in_latch m=20

* timing and checkpoint lines; ports 2 to 5 idle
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
Xckpt AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L RESTORING RESTORING_LOW VDD 0 ckpt_driver
Xckptlo AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO RESTORING RESTORING_LOW VDD 0 ckpt_driver
* spine of each half comb, 90 um of Metal3; the cells carry the rest of the line
XCAL3L AL3L 0 cparasitic C=18f
XCAL2L AL2L 0 cparasitic C=18f
XCAL1L AL1L 0 cparasitic C=18f
XCAL0L AL0L 0 cparasitic C=18f
XCRS3L RS3L 0 cparasitic C=18f
XCRS2L RS2L 0 cparasitic C=18f
XCRS1L RS1L 0 cparasitic C=18f
XCRS0L RS0L 0 cparasitic C=18f
XCAL3LO AL3LO 0 cparasitic C=18f
XCAL2LO AL2LO 0 cparasitic C=18f
XCAL1LO AL1LO 0 cparasitic C=18f
XCAL0LO AL0LO 0 cparasitic C=18f
XCRS3LO RS3LO 0 cparasitic C=18f
XCRS2LO RS2LO 0 cparasitic C=18f
XCRS1LO RS1LO 0 cparasitic C=18f
XCRS0LO RS0LO 0 cparasitic C=18f

* read path of ports 0 and 1, entry 15 on the upper half comb and entry 0 on the lower one,
* each with 47 more cells
.include $ROOT/benches/read_path.spice
Xpath RAQ03 RAQ02 RAQ01 RAQ00 REQ0 RAQ13 RAQ12 RAQ11 RAQ10 REQ1 WLEN PCHB SAE5 SAE4 SAE3 SAE2 SAE1 SAE0
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO
+ RD0 RD1 VDD 0 esstash_read_path
Xrest 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit m=47
Xlower 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO VDD 0 rat_bit m=47

* main data opposite to checkpoint 0 in every cell
* The latches are transparent until the edge, so they start from their inputs.
.ic v(xpath.xbit15.q)={vdd} v(xpath.xbit15.qb)=0 v(xpath.xbit15.cq[0])=0 v(xpath.xbit15.cqb[0])={vdd}
.ic v(xpath.xbit0.q)=0 v(xpath.xbit0.qb)={vdd} v(xpath.xbit0.cq[0])={vdd} v(xpath.xbit0.cqb[0])=0
.ic v(xrest.q)={vdd} v(xrest.qb)=0 v(xrest.cq[0])=0 v(xrest.cqb[0])={vdd}
.ic v(xlower.q)={vdd} v(xlower.qb)=0 v(xlower.cq[0])=0 v(xlower.cqb[0])={vdd}

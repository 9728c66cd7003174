* Split bench circuit: ports 0 and 1 read entries 15 and 14 while checkpoint 0 is allocated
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

* clock and registers: port 0 reads 15, port 1 reads 14, allocate checkpoint 0
Xclock CLK CLKR CLKF VDD 0 esstash_clock
Xra0 HIGH HIGH HIGH HIGH CLKR RAQ03 RAQ02 RAQ01 RAQ00 VDD 0 esstash_reg4
Xra1 HIGH HIGH HIGH LOW CLKR RAQ13 RAQ12 RAQ11 RAQ10 VDD 0 esstash_reg4
Xre0 HIGH CLKR REQ0 REQB0 VDD 0 in_reg
Xre1 HIGH CLKR REQ1 REQB1 VDD 0 in_reg
Xmode MODE CLKR MODEQ MODEQB VDD 0 in_reg
Xalloc LOW LOW LOW HIGH CLKR AI3 AI2 AI1 AI0 VDD 0 esstash_reg4
Xrestore LOW LOW LOW LOW CLKR RI3 RI2 RI1 RI0 VDD 0 esstash_reg4
Xrisingload 0 CLKR RLQ RLQB VDD 0 in_reg m=20
Xfallingload 0 CLKF FLQ FLQB VDD 0 in_reg m=22

* timing and checkpoint lines
Xtiming CLKR MODEQ RESTORING WLEN SAE PCHB CKEN WWEN VDD 0 timing
XCSAE SAE 0 cparasitic C=80f
XCPCHB PCHB 0 cparasitic C=80f
Xckpt AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN CLKR AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L RESTORING VDD 0 ckpt_driver
Xckptlo AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN CLKR AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO RESTORING VDD 0 ckpt_driver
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

* read path of ports 0 and 1 on the upper half comb, with 46 more cells on it and 48 on
* the lower half
.include $ROOT/benches/read_path.spice
Xpath RAQ03 RAQ02 RAQ01 RAQ00 REQ0 RAQ13 RAQ12 RAQ11 RAQ10 REQ1 WLEN PCHB SAE
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L RD0 RD1 VDD 0 esstash_read_path
Xrest 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit m=46
Xlower 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO VDD 0 rat_bit m=48

* registers start from a previous cycle's values
* Left to the operating point, a register can come up holding a restore or robust mode,
* and the cycle would not be a plain read. The previous addresses (0 and 1) are the
* complements of this cycle's, so every predecoder switches, as in the read bench, and a
* wordline that waits for its address is seen here too.
.ic v(xra0.x3.s1)={vdd} v(xra0.x2.s1)={vdd} v(xra0.x1.s1)={vdd} v(xra0.x0.s1)={vdd}
.ic v(xra1.x3.s1)={vdd} v(xra1.x2.s1)={vdd} v(xra1.x1.s1)={vdd} v(xra1.x0.s1)=0
.ic v(xre0.s1)=0 v(xre1.s1)=0 v(xmode.s1)={vdd*(1-mode)}
.ic v(xalloc.x3.s1)={vdd} v(xalloc.x2.s1)={vdd} v(xalloc.x1.s1)={vdd} v(xalloc.x0.s1)=0
.ic v(xrestore.x3.s1)={vdd} v(xrestore.x2.s1)={vdd} v(xrestore.x1.s1)={vdd} v(xrestore.x0.s1)={vdd}

* main data opposite to checkpoint 0 in every cell
.ic v(xpath.xbit15.q)={vdd} v(xpath.xbit15.qb)=0 v(xpath.xbit15.cq[0])=0 v(xpath.xbit15.cqb[0])={vdd}
.ic v(xpath.xbit14.q)=0 v(xpath.xbit14.qb)={vdd} v(xpath.xbit14.cq[0])={vdd} v(xpath.xbit14.cqb[0])=0
.ic v(xrest.q)={vdd} v(xrest.qb)=0 v(xrest.cq[0])=0 v(xrest.cqb[0])={vdd}
.ic v(xlower.q)={vdd} v(xlower.qb)=0 v(xlower.cq[0])=0 v(xlower.cqb[0])={vdd}

* Split bench circuit: every port reads one entry of the whole slice while one checkpoint is allocated

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}
* ripple edge step across the window; 0 places it at the window's start, middle and end
.param ripple_step_ns = 0
.csparam ripple_step = {ripple_step_ns*1n}
.csparam ripple_lead = {ripple_edge_ns*0.5n}
.csparam ripple_v = {ripple_vpp/2}
.csparam ripple_t = {ripple_edge_ns*1n}
.csparam ripple_w = {0.5e-6/ripple_mhz - ripple_edge_ns*1n}
.csparam ripple_p = {1e-6/ripple_mhz}

* supply with ripple behind 0.5 ohm; the control block places the ripple's edges
.option klu
Vdd VDDS 0 {vdd}
Vripple VDDS VDDR PULSE({ripple_vpp/2} {-ripple_vpp/2} 10n
+ {ripple_edge_ns*1n} {ripple_edge_ns*1n} {0.5e-6/ripple_mhz - ripple_edge_ns*1n} {1e-6/ripple_mhz})
Rsupply VDDR VDD {supply_ohm}

* clock and pins through 50 ohm and kit buffers; the control block sets the clock's period
.include $ROOT/benches/pin_driver.spice
Vclk s_clk 0 PULSE(0 {vdd} 2n 50p 50p 2.5n 5.1n)
Rclk s_clk m_clk 50
Xbclk clk m_clk VDD 0 sg13g2_buf_8
Vhigh s_high 0 {vdd}
Vlow s_low 0 0
Xphigh s_high HIGH VDD 0 pin_driver
Xplow s_low LOW VDD 0 pin_driver

* the control block sets these, each as a level or a pulse train: MODE, RA[0] of every read
* port (1 reads entry 15, 0 entry 14), the one-hot ALLOC, and both write ports, which write
* all six bits of entry 15 or 14 (WA[0] picks it) with WD
Vmode s_mode 0 0
Ventry s_entry 0 PULSE({vdd} {vdd} 1u 50p 50p 1u 2u)
Valloc3 s_alloc3 0 PULSE(0 0 1u 50p 50p 1u 2u)
Valloc2 s_alloc2 0 PULSE(0 0 1u 50p 50p 1u 2u)
Valloc1 s_alloc1 0 PULSE(0 0 1u 50p 50p 1u 2u)
Valloc0 s_alloc0 0 PULSE(0 0 1u 50p 50p 1u 2u)
Vwe1 s_we1 0 PULSE(0 0 1u 50p 50p 1u 2u)
Vwe0 s_we0 0 PULSE(0 0 1u 50p 50p 1u 2u)
Vwsel1 s_wsel1 0 PULSE(0 0 1u 50p 50p 1u 2u)
Vwsel0 s_wsel0 0 PULSE(0 0 1u 50p 50p 1u 2u)
Vwdata1 s_wdata1 0 PULSE(0 0 1u 50p 50p 1u 2u)
Vwdata0 s_wdata0 0 PULSE(0 0 1u 50p 50p 1u 2u)
Xpmode s_mode MODE VDD 0 pin_driver
Xpentry s_entry ENTRY VDD 0 pin_driver
Xpalloc3 s_alloc3 ALLOC3 VDD 0 pin_driver
Xpalloc2 s_alloc2 ALLOC2 VDD 0 pin_driver
Xpalloc1 s_alloc1 ALLOC1 VDD 0 pin_driver
Xpalloc0 s_alloc0 ALLOC0 VDD 0 pin_driver
Xpwe1 s_we1 WE1 VDD 0 pin_driver
Xpwe0 s_we0 WE0 VDD 0 pin_driver
Xpwsel1 s_wsel1 WSEL1 VDD 0 pin_driver
Xpwsel0 s_wsel0 WSEL0 VDD 0 pin_driver
Xpwdata1 s_wdata1 WDATA1 VDD 0 pin_driver
Xpwdata0 s_wdata0 WDATA0 VDD 0 pin_driver

* slice: all six ports enabled, no restore
Xslice clk MODE HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH HIGH ENTRY HIGH HIGH HIGH ENTRY HIGH HIGH HIGH ENTRY HIGH HIGH HIGH ENTRY HIGH HIGH HIGH ENTRY HIGH HIGH HIGH ENTRY
+ WE1 WE0 HIGH HIGH HIGH WSEL0 HIGH HIGH HIGH WSEL1
+ WDATA0 WDATA0 WDATA0 WDATA0 WDATA0 WDATA0 WDATA1 WDATA1 WDATA1 WDATA1 WDATA1 WDATA1
+ ALLOC3 ALLOC2 ALLOC1 ALLOC0 LOW LOW LOW LOW
+ rd0_5 rd0_4 rd0_3 rd0_2 rd0_1 rd0_0 rd1_5 rd1_4 rd1_3 rd1_2 rd1_1 rd1_0 rd2_5 rd2_4 rd2_3 rd2_2 rd2_1 rd2_0 rd3_5 rd3_4 rd3_3 rd3_2 rd3_1 rd3_0 rd4_5 rd4_4 rd4_3 rd4_2 rd4_1 rd4_0 rd5_5 rd5_4 rd5_3 rd5_2 rd5_1 rd5_0 VDD 0 esstash_slice

* RD loads: one sg13g2_dfrbpq_1 D pin and 10 fF of wire
XCrd0_5 rd0_5 0 cparasitic C=12.5f
XCrd0_4 rd0_4 0 cparasitic C=12.5f
XCrd0_3 rd0_3 0 cparasitic C=12.5f
XCrd0_2 rd0_2 0 cparasitic C=12.5f
XCrd0_1 rd0_1 0 cparasitic C=12.5f
XCrd0_0 rd0_0 0 cparasitic C=12.5f
XCrd1_5 rd1_5 0 cparasitic C=12.5f
XCrd1_4 rd1_4 0 cparasitic C=12.5f
XCrd1_3 rd1_3 0 cparasitic C=12.5f
XCrd1_2 rd1_2 0 cparasitic C=12.5f
XCrd1_1 rd1_1 0 cparasitic C=12.5f
XCrd1_0 rd1_0 0 cparasitic C=12.5f
XCrd2_5 rd2_5 0 cparasitic C=12.5f
XCrd2_4 rd2_4 0 cparasitic C=12.5f
XCrd2_3 rd2_3 0 cparasitic C=12.5f
XCrd2_2 rd2_2 0 cparasitic C=12.5f
XCrd2_1 rd2_1 0 cparasitic C=12.5f
XCrd2_0 rd2_0 0 cparasitic C=12.5f
XCrd3_5 rd3_5 0 cparasitic C=12.5f
XCrd3_4 rd3_4 0 cparasitic C=12.5f
XCrd3_3 rd3_3 0 cparasitic C=12.5f
XCrd3_2 rd3_2 0 cparasitic C=12.5f
XCrd3_1 rd3_1 0 cparasitic C=12.5f
XCrd3_0 rd3_0 0 cparasitic C=12.5f
XCrd4_5 rd4_5 0 cparasitic C=12.5f
XCrd4_4 rd4_4 0 cparasitic C=12.5f
XCrd4_3 rd4_3 0 cparasitic C=12.5f
XCrd4_2 rd4_2 0 cparasitic C=12.5f
XCrd4_1 rd4_1 0 cparasitic C=12.5f
XCrd4_0 rd4_0 0 cparasitic C=12.5f
XCrd5_5 rd5_5 0 cparasitic C=12.5f
XCrd5_4 rd5_4 0 cparasitic C=12.5f
XCrd5_3 rd5_3 0 cparasitic C=12.5f
XCrd5_2 rd5_2 0 cparasitic C=12.5f
XCrd5_1 rd5_1 0 cparasitic C=12.5f
XCrd5_0 rd5_0 0 cparasitic C=12.5f

* Entry 15 holds 1 in bit 5 and entry 14 holds 0. Every checkpoint of both, and of the
* lumped cells on the combs, holds the opposite, so the allocate flips each checkpoint it copies.
.ic v(xslice.xbit15_5.q)={vdd} v(xslice.xbit15_5.qb)=0
+ v(xslice.xbit15_5.cq[0])=0 v(xslice.xbit15_5.cqb[0])={vdd} v(xslice.xbit15_5.cq[1])=0 v(xslice.xbit15_5.cqb[1])={vdd}
+ v(xslice.xbit15_5.cq[2])=0 v(xslice.xbit15_5.cqb[2])={vdd} v(xslice.xbit15_5.cq[3])=0 v(xslice.xbit15_5.cqb[3])={vdd}
.ic v(xslice.xbit14_5.q)=0 v(xslice.xbit14_5.qb)={vdd}
+ v(xslice.xbit14_5.cq[0])={vdd} v(xslice.xbit14_5.cqb[0])=0 v(xslice.xbit14_5.cq[1])={vdd} v(xslice.xbit14_5.cqb[1])=0
+ v(xslice.xbit14_5.cq[2])={vdd} v(xslice.xbit14_5.cqb[2])=0 v(xslice.xbit14_5.cq[3])={vdd} v(xslice.xbit14_5.cqb[3])=0
.ic v(xslice.xbitresthi.q)={vdd} v(xslice.xbitresthi.qb)=0
+ v(xslice.xbitresthi.cq[0])=0 v(xslice.xbitresthi.cqb[0])={vdd} v(xslice.xbitresthi.cq[1])=0 v(xslice.xbitresthi.cqb[1])={vdd}
+ v(xslice.xbitresthi.cq[2])=0 v(xslice.xbitresthi.cqb[2])={vdd} v(xslice.xbitresthi.cq[3])=0 v(xslice.xbitresthi.cqb[3])={vdd}
.ic v(xslice.xbitrestlo.q)={vdd} v(xslice.xbitrestlo.qb)=0
+ v(xslice.xbitrestlo.cq[0])=0 v(xslice.xbitrestlo.cqb[0])={vdd} v(xslice.xbitrestlo.cq[1])=0 v(xslice.xbitrestlo.cqb[1])={vdd}
+ v(xslice.xbitrestlo.cq[2])=0 v(xslice.xbitrestlo.cqb[2])={vdd} v(xslice.xbitrestlo.cq[3])=0 v(xslice.xbitrestlo.cqb[3])={vdd}

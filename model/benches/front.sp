* Esstash model stage bench: clock, input registers, timing and read decoder

* One read port from the CLK pin to its wordline and to SAE, a fast read then a robust
* read of entry 15 after entry 0, so every address bit switches. Every block has its own
* supply so its energy can be taken apart. Inputs change 0.3 ns before their edge.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}

* supplies by block
Vdrv VDDDRV 0 {vdd}
Vclk VDDCLK 0 {vdd}
Vreg VDDREG 0 {vdd}
Vidle VDDIDLE 0 {vdd}
Vtim VDDTIM 0 {vdd}
Vdec VDDDEC 0 {vdd}
Vload VDDLOAD 0 {vdd}

* pins: 50 ohm into kit buffers, 50 ps edges
* edges at 3, 9 (fast, measured), 15 and 23 ns (robust, measured)
Vsclk s_clk 0 PWL(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0
+ 15n 0 15.05n {vdd} 19n {vdd} 19.05n 0 23n 0 23.05n {vdd} 27n {vdd} 27.05n 0)
Vsaddr s_addr 0 PWL(0 {vdd} 2.7n {vdd} 2.75n 0 8.7n 0 8.75n {vdd} 14.7n {vdd} 14.75n 0 22.7n 0 22.75n {vdd})
Vsmode s_mode 0 PWL(0 0 14.7n 0 14.75n {vdd})
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDDDRV 0 sg13g2_buf_8
Raddr s_addr m_addr 50
Xbaddr ADDR m_addr VDDDRV 0 sg13g2_buf_4
Rmode s_mode m_mode 50
Xbmode MODE m_mode VDDDRV 0 sg13g2_buf_1
Xbre RE m_re VDDDRV 0 sg13g2_buf_1
Rre m_re VDDDRV 50

* clock and registers: the 39 rising-edge and 22 falling-edge registers of the slice
Xclock CLK CLKR CLKF VDDCLK 0 esstash_clock
Xra ADDR ADDR ADDR ADDR CLKR RAQ3 RAQ2 RAQ1 RAQ0 VDDREG 0 esstash_reg4
Xre RE CLKR REQ REQB VDDIDLE 0 in_reg
Xmode MODE CLKR MODEQ MODEQB VDDIDLE 0 in_reg
Xrisingload 0 CLKR RLQ RLQB VDDIDLE 0 in_reg m=33
Xfallingload 0 CLKF FLQ FLQB VDDIDLE 0 in_reg m=22

* timing with its lines: SAE and PCHB across 36 columns, CKEN to both checkpoint drivers
Xtiming CLKR MODEQ 0 WLEN SAE PCHB CKEN WWEN VDDTIM 0 timing
XCSAE SAE 0 cparasitic C=80f
XCPCHB PCHB 0 cparasitic C=80f
Xsaload VDDLOAD VDDLOAD SAE 0 IDLERD VDDLOAD 0 sense_amp m=36
Xpcload VDDLOAD VDDLOAD PCHB VDDLOAD precharge m=36
Xckload 0 0 0 0 0 0 0 0 CKEN CLKR AL3 AL2 AL1 AL0 RS3 RS2 RS1 RS0 RSG VDDLOAD 0 ckpt_driver m=2
Xwwload 0 0 0 0 0 WWEN
+ NW15 NW14 NW13 NW12 NW11 NW10 NW9 NW8 NW7 NW6 NW5 NW4 NW3 NW2 NW1 NW0 VDDLOAD 0 row_decoder m=2

* read decoder of port 0, the other five on WLEN
Xdec RAQ3 RAQ2 RAQ1 RAQ0 REQ WLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDDDEC 0 row_decoder
Xdecload 0 0 0 0 0 WLEN
+ NR15 NR14 NR13 NR12 NR11 NR10 NR9 NR8 NR7 NR6 NR5 NR4 NR3 NR2 NR1 NR0 VDDLOAD 0 row_decoder m=5

* wordlines that fire, as six cells of devices and wire each
Xrow15 0 0 0 0 0 WL15 0 0 0 esstash_row_load cells=6
Xrow0 0 0 0 0 0 WL0 0 0 0 esstash_row_load cells=6

.tran 20p 30n

.control
set num_threads=1
run

meas tran edge_fast when v(clk)=vhalf rise=1 from=8.5n
meas tran edge_fall when v(clk)=vhalf rise=1 from=14.5n
meas tran edge_robust when v(clk)=vhalf rise=1 from=22.5n

* fast read
meas tran clkr_fast when v(clkr)=vhalf rise=1 from=$&edge_fast
meas tran raq0_rise when v(raq0)=vhalf rise=1 from=$&edge_fast
meas tran raq3_rise when v(raq3)=vhalf rise=1 from=$&edge_fast
meas tran wlen_fast when v(wlen)=vhalf rise=1 from=$&edge_fast
meas tran wl_fast when v(wl15)=vhalf rise=1 from=$&edge_fast
meas tran sae_fast when v(sae)=vhalf rise=1 from=$&edge_fast
meas tran pchb_fast when v(pchb)=vhalf rise=1 from=$&edge_fast

* address falls at the robust mode's first edge
meas tran raq0_fall when v(raq0)=vhalf fall=1 from=$&edge_fall
meas tran raq3_fall when v(raq3)=vhalf fall=1 from=$&edge_fall

* robust read
meas tran wlen_robust when v(wlen)=vhalf rise=1 from=$&edge_robust
meas tran wl_robust when v(wl15)=vhalf rise=1 from=$&edge_robust
meas tran sae_robust when v(sae)=vhalf rise=1 from=$&edge_robust

* charge drawn over the fast cycle, from its rising edge to the next
meas tran q_clk integ i(vclk) from=$&edge_fast to=$&edge_fall
meas tran q_reg integ i(vreg) from=$&edge_fast to=$&edge_fall
meas tran q_idle integ i(vidle) from=$&edge_fast to=$&edge_fall
meas tran q_tim integ i(vtim) from=$&edge_fast to=$&edge_fall
meas tran q_dec integ i(vdec) from=$&edge_fast to=$&edge_fall

let ns = 1e9
let pj = -1e12 * vsupply
let reg_rise = (max(raq0_rise, raq3_rise) - edge_fast) * ns
let reg_fall = (max(raq0_fall, raq3_fall) - edge_fall) * ns
let clkr = (clkr_fast - edge_fast) * ns
let wlen_f = (wlen_fast - edge_fast) * ns
let wl_f = (wl_fast - edge_fast) * ns
let sae_f = (sae_fast - edge_fast) * ns
let pchb_f = (pchb_fast - edge_fast) * ns
let wlen_r = (wlen_robust - edge_robust) * ns
let wl_r = (wl_robust - edge_robust) * ns
let sae_r = (sae_robust - edge_robust) * ns
let e_clk = q_clk * pj
let e_reg = q_reg * pj
let e_idle = q_idle * pj
let e_tim = q_tim * pj
let e_dec = q_dec * pj
echo "front_clkr_ns = $&clkr"
echo "front_reg_rise_ns = $&reg_rise"
echo "front_reg_fall_ns = $&reg_fall"
echo "front_wlen_fast_ns = $&wlen_f"
echo "front_wl_fast_ns = $&wl_f"
echo "front_sae_fast_ns = $&sae_f"
echo "front_pchb_fast_ns = $&pchb_f"
echo "front_wlen_robust_ns = $&wlen_r"
echo "front_wl_robust_ns = $&wl_r"
echo "front_sae_robust_ns = $&sae_r"
echo "front_clock_pj = $&e_clk"
echo "front_reg4_pj = $&e_reg"
echo "front_reg_idle_pj = $&e_idle"
echo "front_timing_pj = $&e_tim"
echo "front_decoder_pj = $&e_dec"
.endc
.end

* Esstash model stage bench: clock, input latches, timing and read decoder

* One read port from the CLK pin to its wordline and to SAE: two fast reads (entry 15 after
* entry 0, then entry 0 after 15, so every address bit switches both ways), then two robust
* reads. Every block has its own supply so its energy can be taken apart; the energies are
* the mean of the two fast cycles, so each address latch and the decoder count one rising
* and one falling address. Inputs change 0.3 ns before their edge.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}

* supplies by block
Vdrv VDDDRV 0 {vdd}
Vclk VDDCLK 0 {vdd}
Vlat VDDLAT 0 {vdd}
Vidle VDDIDLE 0 {vdd}
Vtim VDDTIM 0 {vdd}
Vdec VDDDEC 0 {vdd}
Vload VDDLOAD 0 {vdd}

* pins: 50 ohm into kit buffers, 50 ps edges
* rising edges at 3, 9 and 15 ns (fast; 9 and 15 measured) and 21 and 29 ns (robust)
Vsclk s_clk 0 PWL(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0
+ 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd}
+ 33n {vdd} 33.05n 0)
Vsaddr s_addr 0 PWL(0 0 8.7n 0 8.75n {vdd} 14.7n {vdd} 14.75n 0 20.7n 0 20.75n {vdd} 28.7n {vdd} 28.75n 0)
Vsmode s_mode 0 PWL(0 0 20.7n 0 20.75n {vdd})
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDDDRV 0 sg13g2_buf_8
Raddr s_addr m_addr 50
Xbaddr ADDR m_addr VDDDRV 0 sg13g2_buf_4
Rmode s_mode m_mode 50
Xbmode MODE m_mode VDDDRV 0 sg13g2_buf_1
Xbre RE m_re VDDDRV 0 sg13g2_buf_1
Rre m_re VDDDRV 50

* clock and the 39 read-side latches: the four address latches of port 0 switch, the
* others hold
Xclock CLK CLKR VDDCLK 0 esstash_clock
Xra ADDR ADDR ADDR ADDR CLKR RAQ3 RAQ2 RAQ1 RAQ0 VDDLAT 0 esstash_latch4
Xre RE CLKR REQ VDDIDLE 0 in_latch
Xmode MODE CLKR MODEQ VDDIDLE 0 in_latch
Xlatchload 0 CLKR LQ VDDIDLE 0 in_latch m=33

* timing with its lines: all six ports read, each SAE across six sense amplifiers, PCHB
* across 36 columns, CKEN to both checkpoint drivers, WWEN to the write ports
Xtiming CLKR MODEQ REQ REQ REQ REQ REQ REQ 0 0 WLEN SAE5 SAE4 SAE3 SAE2 SAE1 SAE0 PCHB CKEN WWEN VDDTIM 0 timing
XCPCHB PCHB 0 cparasitic C=80f
XCSAE5 SAE5 0 cparasitic C=20f
XCSAE4 SAE4 0 cparasitic C=20f
XCSAE3 SAE3 0 cparasitic C=20f
XCSAE2 SAE2 0 cparasitic C=20f
XCSAE1 SAE1 0 cparasitic C=20f
XCSAE0 SAE0 0 cparasitic C=20f
Xsaload5 VDDLOAD VDDLOAD SAE5 0 IDLERD5 VDDLOAD 0 sense_amp m=6
Xsaload4 VDDLOAD VDDLOAD SAE4 0 IDLERD4 VDDLOAD 0 sense_amp m=6
Xsaload3 VDDLOAD VDDLOAD SAE3 0 IDLERD3 VDDLOAD 0 sense_amp m=6
Xsaload2 VDDLOAD VDDLOAD SAE2 0 IDLERD2 VDDLOAD 0 sense_amp m=6
Xsaload1 VDDLOAD VDDLOAD SAE1 0 IDLERD1 VDDLOAD 0 sense_amp m=6
Xsaload0 VDDLOAD VDDLOAD SAE0 0 IDLERD0 VDDLOAD 0 sense_amp m=6
Xpcload VDDLOAD VDDLOAD PCHB VDDLOAD precharge m=36
Xckload 0 0 0 0 0 0 0 0 CKEN AL3 AL2 AL1 AL0 RS3 RS2 RS1 RS0 RSG RSGL VDDLOAD 0 ckpt_driver m=2
Xwwload 0 0 0 0 0 WWEN
+ NW15 NW14 NW13 NW12 NW11 NW10 NW9 NW8 NW7 NW6 NW5 NW4 NW3 NW2 NW1 NW0 VDDLOAD 0 row_decoder m=2
Xwenload WENL 0 WWEN VDDLOAD 0 sg13g2_and2_2 m=2

* read decoder of port 0, the other five on WLEN
Xdec RAQ3 RAQ2 RAQ1 RAQ0 REQ WLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDDDEC 0 row_decoder
Xdecload 0 0 0 0 REQ WLEN
+ NR15 NR14 NR13 NR12 NR11 NR10 NR9 NR8 NR7 NR6 NR5 NR4 NR3 NR2 NR1 NR0 VDDLOAD 0 row_decoder m=5
Xnrow NR0 0 0 0 0 0 0 0 0 esstash_row_load cells=30

* wordlines that fire, as six cells of devices and wire each
Xrow15 0 0 0 0 0 WL15 0 0 0 esstash_row_load cells=6
Xrow0 0 0 0 0 0 WL0 0 0 0 esstash_row_load cells=6

.tran 20p 35n

.control
set num_threads=1
run

meas tran edge_one when v(clk)=vhalf rise=1 from=8.5n
meas tran edge_zero when v(clk)=vhalf rise=1 from=14.5n
meas tran edge_robust_one when v(clk)=vhalf rise=1 from=20.5n
meas tran edge_robust_zero when v(clk)=vhalf rise=1 from=28.5n
meas tran fall_one when v(clk)=vhalf fall=1 from=$&edge_one

* fast reads of entry 15 and entry 0
meas tran wlen_one when v(wlen)=vhalf rise=1 from=$&edge_one
meas tran wlen_end_one when v(wlen)=vhalf fall=1 from=$&wlen_one
meas tran wl_one when v(wl15)=vhalf rise=1 from=$&edge_one
meas tran sae_one when v(sae0)=vhalf rise=1 from=$&edge_one
meas tran sae_end_one when v(sae0)=vhalf fall=1 from=$&sae_one
meas tran pchb_end_one when v(pchb)=vhalf fall=1 from=$&sae_one
meas tran wlen_zero when v(wlen)=vhalf rise=1 from=$&edge_zero
meas tran wl_zero when v(wl0)=vhalf rise=1 from=$&edge_zero
meas tran sae_zero when v(sae0)=vhalf rise=1 from=$&edge_zero

* robust reads
meas tran wlen_robust_one when v(wlen)=vhalf rise=1 from=$&edge_robust_one
meas tran wl_robust_one when v(wl15)=vhalf rise=1 from=$&edge_robust_one
meas tran sae_robust_one when v(sae0)=vhalf rise=1 from=$&edge_robust_one
meas tran wlen_robust_zero when v(wlen)=vhalf rise=1 from=$&edge_robust_zero
meas tran wl_robust_zero when v(wl0)=vhalf rise=1 from=$&edge_robust_zero
meas tran sae_robust_zero when v(sae0)=vhalf rise=1 from=$&edge_robust_zero

* write pulse after the falling edge
meas tran wwen_start when v(wwen)=vhalf rise=1 from=$&fall_one
meas tran wwen_end when v(wwen)=vhalf fall=1 from=$&wwen_start

* charge over the two fast cycles, 12 ns from just before the first address change; the
* mode change at 20.7 ns belongs to the robust reads
meas tran q_clk integ i(vclk) from=8.6n to=20.6n
meas tran q_lat integ i(vlat) from=8.6n to=20.6n
meas tran q_idle integ i(vidle) from=8.6n to=20.6n
meas tran q_tim integ i(vtim) from=8.6n to=20.6n
meas tran q_dec integ i(vdec) from=8.6n to=20.6n

let ns = 1e9
let pj = -1e12 * vsupply / 2
let wlen_f = ns * max(wlen_one - edge_one, wlen_zero - edge_zero)
let wl_f = ns * max(wl_one - edge_one, wl_zero - edge_zero)
let sae_f = ns * max(sae_one - edge_one, sae_zero - edge_zero)
let wlen_r = ns * max(wlen_robust_one - edge_robust_one, wlen_robust_zero - edge_robust_zero)
let wl_r = ns * max(wl_robust_one - edge_robust_one, wl_robust_zero - edge_robust_zero)
let sae_r = ns * max(sae_robust_one - edge_robust_one, sae_robust_zero - edge_robust_zero)
let wlen_width = ns * (wlen_end_one - wlen_one)
let sae_after_wlen = ns * (sae_one - wlen_one)
let pchb_end_after_wlen = ns * (pchb_end_one - wlen_one)
let sae_width = ns * (sae_end_one - sae_one)
let wwen_delay = ns * (wwen_start - fall_one)
let wwen_width = ns * (wwen_end - wwen_start)
let e_clk = q_clk * pj
let e_lat = q_lat * pj / 4
let e_idle = q_idle * pj / 35
let e_tim = q_tim * pj
let e_dec = q_dec * pj
echo "front_wlen_fast_ns = $&wlen_f"
echo "front_wl_fast_ns = $&wl_f"
echo "front_sae_fast_ns = $&sae_f"
echo "front_wlen_robust_ns = $&wlen_r"
echo "front_wl_robust_ns = $&wl_r"
echo "front_sae_robust_ns = $&sae_r"
echo "front_wlen_width_ns = $&wlen_width"
echo "front_sae_after_wlen_ns = $&sae_after_wlen"
echo "front_pchb_end_after_wlen_ns = $&pchb_end_after_wlen"
echo "front_sae_width_ns = $&sae_width"
echo "front_wwen_delay_ns = $&wwen_delay"
echo "front_wwen_width_ns = $&wwen_width"
echo "front_clock_pj = $&e_clk"
echo "front_latch_toggle_pj = $&e_lat"
echo "front_latch_hold_pj = $&e_idle"
echo "front_timing_pj = $&e_tim"
echo "front_decoder_pj = $&e_dec"
.endc
.end

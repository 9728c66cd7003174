* Esstash 64-access pattern on the whole slice with the controller, under supply ripple

* The supply ramps from 0 V, so every latch and the timing block start from power-up.
* The controller and the rename-stage pattern run in Icarus through d_cosim; their
* outputs leave through the kit flip-flop's clock-to-Q (Liberty, smallest load) and
* kit buffers. A ROM row acts in the slice cycle after the one that carries it. RD and
* the full cells are sampled at the end of every cycle, and the post script compares
* them with the expected file.

.include $ROOT/spice/esstash_slice.spice
.param period = 6.3n
.param first_edge = 5n
* sg13g2_dfrbpq_1 clock-to-Q at 1 fF from the fast, typical and slow Liberty. The deck
* sees only the supply, so sf and fs (1.08 V, cold) take the slow value, which has no
* Liberty of its own; the fast value at ff is the one that matters for hold.
.param tcq = {vdd > 1.3 ? 106p : (vdd > 1.15 ? 156p : 242p)}
.csparam period_c = {period}
.csparam first_edge_c = {first_edge}

* supply ramp with ripple behind 0.5 ohm
Vdd VDDS 0 PWL(0 0 2n {vdd})
Vripple VDDS VDDR PULSE({-ripple_vpp/2} {ripple_vpp/2} 0
+ {ripple_edge_ns*1n} {ripple_edge_ns*1n} {0.5e-6/ripple_mhz - ripple_edge_ns*1n} {1e-6/ripple_mhz})
Rsupply VDDR VDD {supply_ohm}

* clock through a kit buffer
Vclk s_clk 0 PULSE(0 {vdd} {first_edge - 25p} 50p 50p {period/2 - 50p} {period})
Rclk s_clk m_clk 50
Xbclk clk m_clk VDD 0 sg13g2_buf_8

* controller and pattern in Icarus
Aclock [clk] [d_clk] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Acontrol [d_clk]
+ [d_re5 d_re4 d_re3 d_re2 d_re1 d_re0 d_ra0_3 d_ra0_2 d_ra0_1 d_ra0_0 d_ra1_3 d_ra1_2
+ d_ra1_1 d_ra1_0 d_ra2_3 d_ra2_2 d_ra2_1 d_ra2_0 d_ra3_3 d_ra3_2 d_ra3_1 d_ra3_0 d_ra4_3 d_ra4_2
+ d_ra4_1 d_ra4_0 d_ra5_3 d_ra5_2 d_ra5_1 d_ra5_0 d_we1 d_we0 d_wa0_3 d_wa0_2 d_wa0_1 d_wa0_0
+ d_wa1_3 d_wa1_2 d_wa1_1 d_wa1_0 d_wd0_5 d_wd0_4 d_wd0_3 d_wd0_2 d_wd0_1 d_wd0_0 d_wd1_5 d_wd1_4
+ d_wd1_3 d_wd1_2 d_wd1_1 d_wd1_0 d_al3 d_al2 d_al1 d_al0 d_rs3 d_rs2 d_rs1 d_rs0
+ d_mode d_rst_n] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pattern_top.vvp"] delay={tcq}
Aout [d_re5 d_re4 d_re3 d_re2 d_re1 d_re0 d_ra0_3 d_ra0_2 d_ra0_1 d_ra0_0 d_ra1_3 d_ra1_2
+ d_ra1_1 d_ra1_0 d_ra2_3 d_ra2_2 d_ra2_1 d_ra2_0 d_ra3_3 d_ra3_2 d_ra3_1 d_ra3_0 d_ra4_3 d_ra4_2
+ d_ra4_1 d_ra4_0 d_ra5_3 d_ra5_2 d_ra5_1 d_ra5_0 d_we1 d_we0 d_wa0_3 d_wa0_2 d_wa0_1 d_wa0_0
+ d_wa1_3 d_wa1_2 d_wa1_1 d_wa1_0 d_wd0_5 d_wd0_4 d_wd0_3 d_wd0_2 d_wd0_1 d_wd0_0 d_wd1_5 d_wd1_4
+ d_wd1_3 d_wd1_2 d_wd1_1 d_wd1_0 d_al3 d_al2 d_al1 d_al0 d_rs3 d_rs2 d_rs1 d_rs0
+ d_mode d_rst_n]
+ [a_re5 a_re4 a_re3 a_re2 a_re1 a_re0 a_ra0_3 a_ra0_2 a_ra0_1 a_ra0_0 a_ra1_3 a_ra1_2
+ a_ra1_1 a_ra1_0 a_ra2_3 a_ra2_2 a_ra2_1 a_ra2_0 a_ra3_3 a_ra3_2 a_ra3_1 a_ra3_0 a_ra4_3 a_ra4_2
+ a_ra4_1 a_ra4_0 a_ra5_3 a_ra5_2 a_ra5_1 a_ra5_0 a_we1 a_we0 a_wa0_3 a_wa0_2 a_wa0_1 a_wa0_0
+ a_wa1_3 a_wa1_2 a_wa1_1 a_wa1_0 a_wd0_5 a_wd0_4 a_wd0_3 a_wd0_2 a_wd0_1 a_wd0_0 a_wd1_5 a_wd1_4
+ a_wd1_3 a_wd1_2 a_wd1_1 a_wd1_0 a_al3 a_al2 a_al1 a_al0 a_rs3 a_rs2 a_rs1 a_rs0
+ a_mode a_rst_n] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* slice pins through 50 ohm and kit buffers
.include $ROOT/benches/pin_driver.spice
Xpre5 a_re5 re5 VDD 0 pin_driver
Xpre4 a_re4 re4 VDD 0 pin_driver
Xpre3 a_re3 re3 VDD 0 pin_driver
Xpre2 a_re2 re2 VDD 0 pin_driver
Xpre1 a_re1 re1 VDD 0 pin_driver
Xpre0 a_re0 re0 VDD 0 pin_driver
Xpra0_3 a_ra0_3 ra0_3 VDD 0 pin_driver
Xpra0_2 a_ra0_2 ra0_2 VDD 0 pin_driver
Xpra0_1 a_ra0_1 ra0_1 VDD 0 pin_driver
Xpra0_0 a_ra0_0 ra0_0 VDD 0 pin_driver
Xpra1_3 a_ra1_3 ra1_3 VDD 0 pin_driver
Xpra1_2 a_ra1_2 ra1_2 VDD 0 pin_driver
Xpra1_1 a_ra1_1 ra1_1 VDD 0 pin_driver
Xpra1_0 a_ra1_0 ra1_0 VDD 0 pin_driver
Xpra2_3 a_ra2_3 ra2_3 VDD 0 pin_driver
Xpra2_2 a_ra2_2 ra2_2 VDD 0 pin_driver
Xpra2_1 a_ra2_1 ra2_1 VDD 0 pin_driver
Xpra2_0 a_ra2_0 ra2_0 VDD 0 pin_driver
Xpra3_3 a_ra3_3 ra3_3 VDD 0 pin_driver
Xpra3_2 a_ra3_2 ra3_2 VDD 0 pin_driver
Xpra3_1 a_ra3_1 ra3_1 VDD 0 pin_driver
Xpra3_0 a_ra3_0 ra3_0 VDD 0 pin_driver
Xpra4_3 a_ra4_3 ra4_3 VDD 0 pin_driver
Xpra4_2 a_ra4_2 ra4_2 VDD 0 pin_driver
Xpra4_1 a_ra4_1 ra4_1 VDD 0 pin_driver
Xpra4_0 a_ra4_0 ra4_0 VDD 0 pin_driver
Xpra5_3 a_ra5_3 ra5_3 VDD 0 pin_driver
Xpra5_2 a_ra5_2 ra5_2 VDD 0 pin_driver
Xpra5_1 a_ra5_1 ra5_1 VDD 0 pin_driver
Xpra5_0 a_ra5_0 ra5_0 VDD 0 pin_driver
Xpwe1 a_we1 we1 VDD 0 pin_driver
Xpwe0 a_we0 we0 VDD 0 pin_driver
Xpwa0_3 a_wa0_3 wa0_3 VDD 0 pin_driver
Xpwa0_2 a_wa0_2 wa0_2 VDD 0 pin_driver
Xpwa0_1 a_wa0_1 wa0_1 VDD 0 pin_driver
Xpwa0_0 a_wa0_0 wa0_0 VDD 0 pin_driver
Xpwa1_3 a_wa1_3 wa1_3 VDD 0 pin_driver
Xpwa1_2 a_wa1_2 wa1_2 VDD 0 pin_driver
Xpwa1_1 a_wa1_1 wa1_1 VDD 0 pin_driver
Xpwa1_0 a_wa1_0 wa1_0 VDD 0 pin_driver
Xpwd0_5 a_wd0_5 wd0_5 VDD 0 pin_driver
Xpwd0_4 a_wd0_4 wd0_4 VDD 0 pin_driver
Xpwd0_3 a_wd0_3 wd0_3 VDD 0 pin_driver
Xpwd0_2 a_wd0_2 wd0_2 VDD 0 pin_driver
Xpwd0_1 a_wd0_1 wd0_1 VDD 0 pin_driver
Xpwd0_0 a_wd0_0 wd0_0 VDD 0 pin_driver
Xpwd1_5 a_wd1_5 wd1_5 VDD 0 pin_driver
Xpwd1_4 a_wd1_4 wd1_4 VDD 0 pin_driver
Xpwd1_3 a_wd1_3 wd1_3 VDD 0 pin_driver
Xpwd1_2 a_wd1_2 wd1_2 VDD 0 pin_driver
Xpwd1_1 a_wd1_1 wd1_1 VDD 0 pin_driver
Xpwd1_0 a_wd1_0 wd1_0 VDD 0 pin_driver
Xpal3 a_al3 al3 VDD 0 pin_driver
Xpal2 a_al2 al2 VDD 0 pin_driver
Xpal1 a_al1 al1 VDD 0 pin_driver
Xpal0 a_al0 al0 VDD 0 pin_driver
Xprs3 a_rs3 rs3 VDD 0 pin_driver
Xprs2 a_rs2 rs2 VDD 0 pin_driver
Xprs1 a_rs1 rs1 VDD 0 pin_driver
Xprs0 a_rs0 rs0 VDD 0 pin_driver
Xpmode a_mode mode VDD 0 pin_driver

Xslice clk mode re5 re4 re3 re2 re1 re0 ra0_3 ra0_2 ra0_1 ra0_0
+ ra1_3 ra1_2 ra1_1 ra1_0 ra2_3 ra2_2 ra2_1 ra2_0 ra3_3 ra3_2 ra3_1 ra3_0
+ ra4_3 ra4_2 ra4_1 ra4_0 ra5_3 ra5_2 ra5_1 ra5_0 we1 we0 wa0_3 wa0_2
+ wa0_1 wa0_0 wa1_3 wa1_2 wa1_1 wa1_0 wd0_5 wd0_4 wd0_3 wd0_2 wd0_1 wd0_0
+ wd1_5 wd1_4 wd1_3 wd1_2 wd1_1 wd1_0 al3 al2 al1 al0 rs3 rs2
+ rs1 rs0 rd0_5 rd0_4 rd0_3 rd0_2 rd0_1 rd0_0 rd1_5 rd1_4 rd1_3
+ rd1_2 rd1_1 rd1_0 rd2_5 rd2_4 rd2_3 rd2_2 rd2_1 rd2_0 rd3_5 rd3_4 rd3_3
+ rd3_2 rd3_1 rd3_0 rd4_5 rd4_4 rd4_3 rd4_2 rd4_1 rd4_0 rd5_5 rd5_4 rd5_3
+ rd5_2 rd5_1 rd5_0 VDD 0 esstash_slice

* RD loads: one sg13g2_dfrbpq_1 D pin (Liberty, 2.5 fF) and 10 fF of wire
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

* KLU: at tt all 912 samples matched the default solver's within 0.1 mV
.option klu
.tran 50p {first_edge + 18*period}

.control
set num_threads=1
save clk
+ rd0_5 rd0_4 rd0_3 rd0_2 rd0_1 rd0_0 rd1_5 rd1_4 rd1_3 rd1_2 rd1_1 rd1_0
+ rd2_5 rd2_4 rd2_3 rd2_2 rd2_1 rd2_0 rd3_5 rd3_4 rd3_3 rd3_2 rd3_1 rd3_0
+ rd4_5 rd4_4 rd4_3 rd4_2 rd4_1 rd4_0 rd5_5 rd5_4 rd5_3 rd5_2 rd5_1 rd5_0
+ xslice.xbit15_0.q xslice.xbit15_1.q xslice.xbit15_2.q xslice.xbit15_3.q xslice.xbit15_4.q xslice.xbit15_5.q xslice.xbit0_5.q
+ xslice.xbit1_5.q xslice.xbit2_5.q xslice.xbit3_5.q xslice.xbit4_5.q xslice.xbit5_5.q xslice.xbit6_5.q xslice.xbit7_5.q
+ xslice.xbit8_5.q xslice.xbit9_5.q xslice.xbit10_5.q xslice.xbit11_5.q xslice.xbit12_5.q xslice.xbit13_5.q xslice.xbit14_5.q
run

* samples at the end of cycles 2 to 17
echo "# cycle port bit volts" > rd_samples.txt
echo "# cycle entry bit volts" > map_samples.txt
let cycle = 2
while cycle lt 18
  let at = first_edge_c + (cycle + 1) * period_c - 0.2n
  foreach port 0 1 2 3 4 5
    foreach bit 0 1 2 3 4 5
      meas tran sample find v(rd{$port}_{$bit}) at=$&at
      echo "$&cycle $port $bit $&sample" >> rd_samples.txt
    end
  end
  foreach bit 0 1 2 3 4
    meas tran sample find v(xslice.xbit15_{$bit}.q) at=$&at
    echo "$&cycle 15 $bit $&sample" >> map_samples.txt
  end
  foreach entry 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran sample find v(xslice.xbit{$entry}_5.q) at=$&at
    echo "$&cycle $entry 5 $&sample" >> map_samples.txt
  end
  let cycle = cycle + 1
end
.endc
.end

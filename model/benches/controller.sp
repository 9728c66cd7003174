* Esstash model bench: energy of the controller's kit cells, a flip-flop and a gate

* Flip-flop A takes new data every cycle, flip-flop B holds its data, and the NAND2
* switches once a cycle into two NAND2 inputs. Six cycles of 6 ns.

.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vsupply = {vdd}

Vdrv VDDDRV 0 {vdd}
Vffa VDDFFA 0 {vdd}
Vffb VDDFFB 0 {vdd}
Vgate VDDGATE 0 {vdd}

Vsclk s_clk 0 PULSE(0 {vdd} 3n 50p 50p 2.95n 6n)
Vsdata s_data 0 PULSE(0 {vdd} 1n 50p 50p 5.95n 12n)
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDDDRV 0 sg13g2_buf_4
Rdata s_data m_data 50
Xbdata DATA m_data VDDDRV 0 sg13g2_buf_1

Xffa QA CLK DATA VDDDRV VDDFFA 0 sg13g2_dfrbpq_1
Xffb QB CLK 0 VDDDRV VDDFFB 0 sg13g2_dfrbpq_1
Xloada NA QA QA VDDDRV 0 sg13g2_nand2_1
Xgate Y DATA VDDDRV VDDGATE 0 sg13g2_nand2_1
Xloady1 NY1 Y Y VDDDRV 0 sg13g2_nand2_1

.tran 20p 39n

.control
set num_threads=1
run
meas tran q_ffa integ i(vffa) from=15n to=39n
meas tran q_ffb integ i(vffb) from=15n to=39n
meas tran q_gate integ i(vgate) from=15n to=39n
let pj = -1e12 * vsupply / 4
let e_ffa = q_ffa * pj
let e_ffb = q_ffb * pj
let e_gate = q_gate * pj
echo "controller_flop_toggle_pj = $&e_ffa"
echo "controller_flop_hold_pj = $&e_ffb"
echo "controller_gate_toggle_pj = $&e_gate"
.endc
.end

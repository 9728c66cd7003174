* Esstash model stage bench: write port 0 into the far cell of its column

* The write driver drives the 16-cell write bitlines, and the write decoder drives row 15's
* write wordline with five lumped cells beside the full one. The cell starts at 1 and is
* written 0, 1, 0, each after CLK falling, so the last two writes flip it.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam v90 = {0.9*vdd}
.csparam v10 = {0.1*vdd}
.csparam vsupply = {vdd}

* supplies by block
Vdrv VDDDRV 0 {vdd}
Vwd VDDWD 0 {vdd}
Vcell VDDCELL 0 {vdd}
Vdec VDDDEC 0 {vdd}

* write pulse 0.3 to 2.0 ns after each falling edge at 6, 12 and 18 ns
Vsdata s_data 0 PWL(0 0 11.5n 0 11.55n {vdd} 17.5n {vdd} 17.55n 0)
Vswwen s_wwen 0 PWL(0 0 6.3n 0 6.35n {vdd} 8n {vdd} 8.05n 0 12.3n 0 12.35n {vdd} 14n {vdd} 14.05n 0
+ 18.3n 0 18.35n {vdd} 20n {vdd} 20.05n 0)
Rdata s_data m_data 50
Xbdata DATA m_data VDDDRV 0 sg13g2_buf_4
Rwwen s_wwen m_wwen 50
Xbwwen WWEN m_wwen VDDDRV 0 sg13g2_buf_16
Ren m_en VDDDRV 50
Xben WEQ m_en VDDDRV 0 sg13g2_buf_1

* write enable and decoder of port 0, address 15
Xwen WEN WEQ WWEN VDDWD 0 sg13g2_and2_2
Xdec VDDDRV VDDDRV VDDDRV VDDDRV WEQ WWEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDDDEC 0 row_decoder
Xrow15 0 0 0 0 0 0 0 WL15 0 esstash_row_load cells=5

* far cell, column and driver
Xbit15 0 0 0 0 0 0 0 WL15
+ VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL WBL VDDCELL WBLB 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xcolumn VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL WBL VDDCELL WBLB 0 esstash_column_load cells=15
Xwd DATA WEN WBL WBLB VDDWD 0 write_driver

.ic v(xbit15.q)={vdd} v(xbit15.qb)=0
.tran 20p 22n

.control
set num_threads=1
run

meas tran wl1 when v(wl15)=vhalf rise=1 from=12n
meas tran wl2 when v(wl15)=vhalf rise=1 from=18n
meas tran flip1 when v(xbit15.q)=v90 rise=1 from=$&wl1
meas tran flip2 when v(xbit15.qb)=v90 rise=1 from=$&wl2
meas tran q_wd integ i(vwd) from=9n to=21n
meas tran q_cell integ i(vcell) from=9n to=21n
meas tran q_dec integ i(vdec) from=9n to=21n

let ns = 1e9
let pj = -1e12 * vsupply / 2
let t1 = (flip1 - wl1) * ns
let t2 = (flip2 - wl2) * ns
let e_wd = q_wd * pj
let e_cell = q_cell * pj
let e_dec = q_dec * pj
echo "write_one_ns = $&t1"
echo "write_zero_ns = $&t2"
echo "write_driver_pj = $&e_wd"
echo "write_cell_pj = $&e_cell"
echo "write_decoder_pj = $&e_dec"
.endc
.end

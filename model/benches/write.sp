* Esstash model stage bench: write port 0 into entries 15 and 0 of its column

* The write driver drives the 16-cell write bitlines, and the write decoder drives the
* write wordline of row 15 or row 0 with five lumped cells beside the full one. WA and WD
* come from the pins 0.3 ns before CLK falls, and each write switches all four address
* bits and flips its cell: entry 15 is written 0 at 6 ns, entry 0 is written 1 at 12 ns
* and entry 15 is written 1 at 18 ns. The write pulse follows the timing block at the
* corner: the deck is run with the front bench's WWEN delay after CLK falls
* (wwen_delay) and its width (wwen_width). Energies are the mean of the last two writes.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam v90 = {0.9*vdd}
.csparam vsupply = {vdd}

* supplies by block
Vdrv VDDDRV 0 {vdd}
Vwd VDDWD 0 {vdd}
Vwen VDDWEN 0 {vdd}
Vcell VDDCELL 0 {vdd}
Vdec VDDDEC 0 {vdd}

* pins: address 15, 0, 15 and data 0, 1, 1 from 0.3 ns before each falling edge
Vsaddr s_addr 0 PWL(0 {vdd} 11.7n {vdd} 11.75n 0 17.7n 0 17.75n {vdd})
Vsdata s_data 0 PWL(0 0 11.7n 0 11.75n {vdd})
Vswwen s_wwen 0 PULSE(0 {vdd} {6n + wwen_delay} 50p 50p {wwen_width} 6n)
Raddr s_addr m_addr 50
Xbaddr ADDR m_addr VDDDRV 0 sg13g2_buf_4
Rdata s_data m_data 50
Xbdata DATA m_data VDDDRV 0 sg13g2_buf_1
Rwwen s_wwen m_wwen 50
Xbwwen WWEN m_wwen VDDDRV 0 sg13g2_buf_16
Ren m_en VDDDRV 50
Xben WE m_en VDDDRV 0 sg13g2_buf_1

* write enable of port 0, loaded by its six write drivers (five as their input and wire)
Xwen WEN WE WWEN VDDWEN 0 sg13g2_and2_2
XCWEN WEN 0 cparasitic C=28f

* write decoder of port 0 and the rows it drives
Xdec ADDR ADDR ADDR ADDR WE WWEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDDDEC 0 row_decoder
Xrow15 0 0 0 0 0 0 0 WL15 0 esstash_row_load cells=5
Xrow0 0 0 0 0 0 0 0 WL0 0 esstash_row_load cells=5

* entries 15 and 0 in full, the others as drains, and the driver
Xbit15 0 0 0 0 0 0 0 WL15
+ VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL WBL VDDCELL WBLB 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xbit0 0 0 0 0 0 0 0 WL0
+ VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL WBL VDDCELL WBLB 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xcolumn VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL WBL VDDCELL WBLB 0 esstash_column_load cells=14
Xwd DATA WEN WBL WBLB VDDWD 0 write_driver

.ic v(xbit15.q)={vdd} v(xbit15.qb)=0 v(xbit0.q)=0 v(xbit0.qb)={vdd}
.tran 20p 22n

.control
set num_threads=1
run

meas tran wl1 when v(wl0)=vhalf rise=1 from=12n
meas tran wl2 when v(wl15)=vhalf rise=1 from=18n
meas tran flip1 when v(xbit0.q)=v90 rise=1 from=$&wl1
meas tran flip2 when v(xbit15.q)=v90 rise=1 from=$&wl2
meas tran flip0 when v(xbit15.qb)=v90 rise=1 from=6n
meas tran wl0 when v(wl15)=vhalf rise=1 from=6n
meas tran q_wd integ i(vwd) from=9n to=21n
meas tran q_wen integ i(vwen) from=9n to=21n
meas tran q_cell integ i(vcell) from=9n to=21n
meas tran q_dec integ i(vdec) from=9n to=21n

let ns = 1e9
let pj = -1e12 * vsupply / 2
let t1 = ns * max(flip1 - wl1, flip2 - wl2)
let t0 = ns * (flip0 - wl0)
let e_wd = q_wd * pj
let e_wen = q_wen * pj
let e_cell = q_cell * pj
let e_dec = q_dec * pj
echo "write_one_ns = $&t1"
echo "write_zero_ns = $&t0"
echo "write_driver_pj = $&e_wd"
echo "write_enable_pj = $&e_wen"
echo "write_cell_pj = $&e_cell"
echo "write_decoder_pj = $&e_dec"
.endc
.end

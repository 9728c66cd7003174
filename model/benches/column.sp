* Esstash model stage bench: read bitlines, precharge, sense amplifier and RD

* Port 0 of two columns reads entry 15 (holding 1) and entry 0 (holding 0) in turn,
* first with SAE early and then 0.25 ns late, so the sense delay is known at two splits.
* Column A drives a core flip-flop and 10 fF from RD, column B drives nothing, and the
* difference of their supplies is the RD load's energy. SAE and PCHB come from kit
* buffers through 50 ohm; SAE carries the port's other four sense amplifiers and PCHB the
* other 34 precharges. The sense amplifiers' enable is tied on, as in the slice.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam v10 = {0.1*vdd}
.csparam vsupply = {vdd}

* supplies by block
Vdrv VDDDRV 0 {vdd}
Vdec VDDDEC 0 {vdd}
Vcell VDDCELL 0 {vdd}
Vprea VDDPREA 0 {vdd}
Vpreb VDDPREB 0 {vdd}
Vprec VDDPREC 0 {vdd}
Vsaa VDDSAA 0 {vdd}
Vsab VDDSAB 0 {vdd}
Vload VDDLOAD 0 {vdd}

* cycles start every 6 ns from 3 ns: entry 0, 15, 0 with SAE early, then 15, 0 late, then
* 0, 15, 15 early, so RD holds 0, changes and holds 1. The precharge, wordline enable and
* sense enable follow the timing block at the corner: the deck is run with the front
* bench's WLEN pulse width (wlen_width), SAE after WLEN (sae_delay), the SAE pulse width
* (sae_width) and the precharge's restart after WLEN (pchb_end), so the bitlines swing
* as far as they do in the slice.
Vsaddr s_addr 0 PWL(0 0 8.5n 0 8.55n {vdd} 14.5n {vdd} 14.55n 0 20.5n 0 20.55n {vdd} 26.5n
+ {vdd} 26.55n 0 38.5n 0 38.55n {vdd})
Vspchb s_pchb 0 PULSE(0 {vdd} 3.3n 50p 50p {0.3n + pchb_end} 6n)
Vswlen s_wlen 0 PULSE(0 {vdd} 3.6n 50p 50p {wlen_width} 6n)
Vssae s_sae 0 PWL(0 0 {3.6n+sae_delay} 0 {3.65n+sae_delay} {vdd} {3.6n+sae_delay+sae_width} {vdd} {3.65n+sae_delay+sae_width} 0
+ {9.6n+sae_delay} 0 {9.65n+sae_delay} {vdd} {9.6n+sae_delay+sae_width} {vdd} {9.65n+sae_delay+sae_width} 0
+ {15.6n+sae_delay} 0 {15.65n+sae_delay} {vdd} {15.6n+sae_delay+sae_width} {vdd} {15.65n+sae_delay+sae_width} 0
+ {21.6n+sae_delay+0.25n} 0 {21.65n+sae_delay+0.25n} {vdd} {21.6n+sae_delay+0.25n+sae_width} {vdd} {21.65n+sae_delay+0.25n+sae_width} 0
+ {27.6n+sae_delay+0.25n} 0 {27.65n+sae_delay+0.25n} {vdd} {27.6n+sae_delay+0.25n+sae_width} {vdd} {27.65n+sae_delay+0.25n+sae_width} 0
+ {33.6n+sae_delay} 0 {33.65n+sae_delay} {vdd} {33.6n+sae_delay+sae_width} {vdd} {33.65n+sae_delay+sae_width} 0
+ {39.6n+sae_delay} 0 {39.65n+sae_delay} {vdd} {39.6n+sae_delay+sae_width} {vdd} {39.65n+sae_delay+sae_width} 0
+ {45.6n+sae_delay} 0 {45.65n+sae_delay} {vdd} {45.6n+sae_delay+sae_width} {vdd} {45.65n+sae_delay+sae_width} 0)
Raddr s_addr m_addr 50
Xbaddr ADDR m_addr VDDDRV 0 sg13g2_buf_4
Xbaddrb ADDRB m_addr VDDDRV 0 sg13g2_inv_4
Rpchb s_pchb m_pchb 50
Xbpchb PCHB m_pchb VDDDRV 0 sg13g2_buf_16
Rwlen s_wlen m_wlen 50
Xbwlen WLEN m_wlen VDDDRV 0 sg13g2_buf_16
Rsae s_sae m_sae 50
Xbsae SAE m_sae VDDDRV 0 sg13g2_buf_16
Ren m_en VDDDRV 50
Xben EN m_en VDDDRV 0 sg13g2_buf_1
XCSAE SAE 0 cparasitic C=20f
XCPCHB PCHB 0 cparasitic C=80f
Xsaload VDDLOAD VDDLOAD SAE 0 IDLERD VDDLOAD 0 sense_amp m=4
Xpcload VDDLOAD VDDLOAD PCHB VDDLOAD precharge m=34

* decoder of port 0: address 15 when ADDR is high, 0 when low
Xdec ADDR ADDR ADDR ADDR EN WLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDDDEC 0 row_decoder
Xrow15 0 0 0 0 0 WL15 0 0 0 esstash_row_load cells=4
Xrow0 0 0 0 0 0 WL0 0 0 0 esstash_row_load cells=4

* column A, with its RD load
Xa15 0 0 0 0 0 WL15 0 0 VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLA VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBA
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xa0 0 0 0 0 0 WL0 0 0 VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLA VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBA
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xacolumn VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLA VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBA
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 esstash_column_load cells=14
Xapre RBLA RBLBA PCHB VDDPREA precharge
Xasa RBLA RBLBA SAE VDDSAA RDA VDDSAA 0 sense_amp
Xaff FFQ 0 RDA VDDLOAD VDDLOAD 0 sg13g2_dfrbpq_1
XCRDA RDA 0 cparasitic C=10f

* column B, RD open
Xb15 0 0 0 0 0 WL15 0 0 VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLB VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBB
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xb0 0 0 0 0 0 WL0 0 0 VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLB VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBB
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xbcolumn VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLB VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBB
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 esstash_column_load cells=14
Xbpre RBLB RBLBB PCHB VDDPREB precharge
Xbsa RBLB RBLBB SAE VDDSAB RDB VDDSAB 0 sense_amp

* column C, bitlines and precharge alone: its precharge supply is the bitlines' own share,
* and what column A's precharge supply draws beyond it recharges the sense amplifier's latch
* nodes through the isolation devices
Xc15 0 0 0 0 0 WL15 0 0 VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLC VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBC
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xc0 0 0 0 0 0 WL0 0 0 VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLC VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBC
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 0 0 0 0 0 0 0 VDDCELL 0 rat_bit
Xccolumn VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLC VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL RBLBC
+ VDDCELL VDDCELL VDDCELL VDDCELL 0 esstash_column_load cells=14
Xcpre RBLC RBLBC PCHB VDDPREC precharge

.ic v(xa15.q)={vdd} v(xa15.qb)=0 v(xa0.q)=0 v(xa0.qb)={vdd}
+ v(xb15.q)={vdd} v(xb15.qb)=0 v(xb0.q)=0 v(xb0.qb)={vdd}
+ v(xc15.q)={vdd} v(xc15.qb)=0 v(xc0.q)=0 v(xc0.qb)={vdd}
.tran 20p 51n

.control
set num_threads=1
run

* wordline and SAE of each measured cycle
meas tran wl1 when v(wl15)=vhalf rise=1 from=9n
meas tran wl2 when v(wl0)=vhalf rise=1 from=15n
meas tran wl3 when v(wl15)=vhalf rise=1 from=21n
meas tran wl4 when v(wl0)=vhalf rise=1 from=27n
meas tran sae1 when v(sae)=vhalf rise=1 from=9n
meas tran sae2 when v(sae)=vhalf rise=1 from=15n
meas tran sae3 when v(sae)=vhalf rise=1 from=21n
meas tran sae4 when v(sae)=vhalf rise=1 from=27n

* split at SAE: a read of 1 pulls RBLB, a read of 0 RBL
meas tran bl1 find v(rbla) at=$&sae1
meas tran blb1 find v(rblba) at=$&sae1
meas tran bl2 find v(rbla) at=$&sae2
meas tran blb2 find v(rblba) at=$&sae2
meas tran bl3 find v(rbla) at=$&sae3
meas tran blb3 find v(rblba) at=$&sae3
meas tran bl4 find v(rbla) at=$&sae4
meas tran blb4 find v(rblba) at=$&sae4

* latch node at 10 % and RD at VDD/2
meas tran latch1 when v(xasa.sab)=v10 fall=1 from=$&sae1
meas tran latch2 when v(xasa.sa)=v10 fall=1 from=$&sae2
meas tran latch3 when v(xasa.sab)=v10 fall=1 from=$&sae3
meas tran latch4 when v(xasa.sa)=v10 fall=1 from=$&sae4
meas tran rd1 when v(rda)=vhalf rise=1 from=$&sae1
meas tran rd2 when v(rda)=vhalf fall=1 from=$&sae2
meas tran rd3 when v(rda)=vhalf rise=1 from=$&sae3
meas tran rd4 when v(rda)=vhalf fall=1 from=$&sae4
meas tran rdb2 when v(rdb)=vhalf fall=1 from=$&sae2

* charge of the two early cycles, one rising and one falling RD
meas tran q_prea integ i(vprea) from=9n to=21n
meas tran q_prec integ i(vprec) from=9n to=21n
meas tran q_saa integ i(vsaa) from=9n to=21n
meas tran q_sab integ i(vsab) from=9n to=21n
meas tran q_dec integ i(vdec) from=9n to=21n
meas tran q_cell integ i(vcell) from=9n to=21n

* charge of the early cycles in which RD keeps its value
meas tran q_prea_hold0 integ i(vprea) from=33n to=39n
meas tran q_prea_hold1 integ i(vprea) from=45n to=51n
meas tran q_saa_hold0 integ i(vsaa) from=33n to=39n
meas tran q_saa_hold1 integ i(vsaa) from=45n to=51n
meas tran q_sab_hold0 integ i(vsab) from=33n to=39n
meas tran q_sab_hold1 integ i(vsab) from=45n to=51n
meas tran rd_hold0 find v(rda) at=38.9n
meas tran rd_hold1 find v(rda) at=50.9n

let ns = 1e9
let mv = 1000
let pj = -1e12 * vsupply / 2
let dev1 = (sae1 - wl1) * ns
let dev2 = (sae2 - wl2) * ns
let dev3 = (sae3 - wl3) * ns
let dev4 = (sae4 - wl4) * ns
let split1 = (bl1 - blb1) * mv
let split2 = (blb2 - bl2) * mv
let split3 = (bl3 - blb3) * mv
let split4 = (blb4 - bl4) * mv
let sense1 = (latch1 - sae1) * ns
let sense2 = (latch2 - sae2) * ns
let sense3 = (latch3 - sae3) * ns
let sense4 = (latch4 - sae4) * ns
let out1 = (rd1 - latch1) * ns
let out2 = (rd2 - latch2) * ns
let out3 = (rd3 - latch3) * ns
let out4 = (rd4 - latch4) * ns
let e_pre = q_prea * pj
let e_bare = q_prec * pj
let e_saa = q_saa * pj
let e_sab = q_sab * pj
let e_dec = q_dec * pj
let e_cell = q_cell * pj
let e_pre_hold = (q_prea_hold0 + q_prea_hold1) * pj
let e_saa_hold = (q_saa_hold0 + q_saa_hold1) * pj
let e_sab_hold = (q_sab_hold0 + q_sab_hold1) * pj
let hold_errors = 0
if rd_hold0 gt vhalf
  let hold_errors = hold_errors + 1
end
if rd_hold1 lt vhalf
  let hold_errors = hold_errors + 1
end
echo "column_dev_one_early_ns = $&dev1"
echo "column_dev_zero_early_ns = $&dev2"
echo "column_dev_one_late_ns = $&dev3"
echo "column_dev_zero_late_ns = $&dev4"
echo "column_split_one_early_mv = $&split1"
echo "column_split_zero_early_mv = $&split2"
echo "column_split_one_late_mv = $&split3"
echo "column_split_zero_late_mv = $&split4"
echo "column_sense_one_early_ns = $&sense1"
echo "column_sense_zero_early_ns = $&sense2"
echo "column_sense_one_late_ns = $&sense3"
echo "column_sense_zero_late_ns = $&sense4"
echo "column_out_one_early_ns = $&out1"
echo "column_out_zero_early_ns = $&out2"
echo "column_out_one_late_ns = $&out3"
echo "column_out_zero_late_ns = $&out4"
echo "column_precharge_pj = $&e_pre"
echo "column_bitline_pj = $&e_bare"
echo "column_sense_loaded_pj = $&e_saa"
echo "column_sense_open_pj = $&e_sab"
echo "column_decoder_pj = $&e_dec"
echo "column_cell_pj = $&e_cell"
echo "column_precharge_hold_pj = $&e_pre_hold"
echo "column_sense_loaded_hold_pj = $&e_saa_hold"
echo "column_sense_open_hold_pj = $&e_sab_hold"
echo "column_hold_errors = $&hold_errors"
.endc
.end

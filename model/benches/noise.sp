* Esstash model bench: bitline and sense amplifier input noise, from .noise

* ngspice has no periodic noise analysis, so this is an estimate: the column is held
* at the instant the precharge lets go (precharge on, wordline of entry 15 on, SAE low,
* so the isolation connects the latch to the bitlines), and the noise of the bitline
* pair is integrated from 1 kHz to 100 GHz. That is the noise frozen on the bitlines
* when the precharge turns off. KLU breaks .noise, so this deck never selects it.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice

Vdd VDD 0 {vdd}
Vswl s_wl 0 {vdd} AC 1
Rwl s_wl m_wl 50
Xbwl WL15 m_wl VDD 0 sg13g2_buf_16
Xrow15 0 0 0 0 0 WL15 0 0 0 esstash_row_load cells=5

Xbit15 0 0 0 0 0 WL15 0 0 VDD VDD VDD VDD VDD RBL VDD VDD VDD VDD VDD RBLB
+ VDD VDD VDD VDD 0 0 0 0 0 0 0 0 VDD 0 rat_bit
Xcolumn VDD VDD VDD VDD VDD RBL VDD VDD VDD VDD VDD RBLB
+ VDD VDD VDD VDD 0 esstash_column_load cells=15
Xpre RBL RBLB 0 VDD precharge
Xsa RBL RBLB 0 VDD RD VDD 0 sense_amp

.ic v(xbit15.q)={vdd} v(xbit15.qb)=0

.control
set num_threads=1
noise v(rbl,rblb) vswl dec 10 1e3 1e11
setplot noise2
let noise_mv = 1000 * onoise_total
echo "noise_bitline_mv = $&noise_mv"
.endc
.end

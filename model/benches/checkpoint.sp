* Esstash model stage bench: allocate into checkpoint 0 of one half comb

* One ckpt_driver drives its half comb of 48 cells (one full, 47 lumped with m) through
* the spine's wire, gated by CKEN. The main cells hold 1 and checkpoint 0 holds 0, so the
* allocate at 9 ns flips all of them. The allocate at 15 ns copies the same data and flips
* none.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam v90 = {0.9*vdd}
.csparam vsupply = {vdd}

* supplies by block
Vdrv VDDDRV 0 {vdd}
Vckpt VDDCKPT 0 {vdd}
Vcell VDDCELL 0 {vdd}

* CKEN, the gating clock from the timing block, high from 9.3 to 12 ns and 15.3 to 18 ns;
* AI[0] latched high for both
Vscken s_cken 0 PWL(0 0 9.3n 0 9.35n {vdd} 12n {vdd} 12.05n 0 15.3n 0 15.35n {vdd} 18n {vdd} 18.05n 0)
Vsai s_ai 0 PWL(0 0 8.8n 0 8.85n {vdd})
Rcken s_cken m_cken 50
Xbcken CKEN m_cken VDDDRV 0 sg13g2_buf_4
Rai s_ai m_ai 50
Xbai AI0 m_ai VDDDRV 0 sg13g2_buf_1

Xdriver 0 0 0 AI0 0 0 0 0 CKEN AL3 AL2 AL1 AL0 RS3 RS2 RS1 RS0 RESTORING RESTORING_LOW VDDCKPT 0 ckpt_driver
XCAL3 AL3 0 cparasitic C=18f
XCAL2 AL2 0 cparasitic C=18f
XCAL1 AL1 0 cparasitic C=18f
XCAL0 AL0 0 cparasitic C=18f
XCRS3 RS3 0 cparasitic C=18f
XCRS2 RS2 0 cparasitic C=18f
XCRS1 RS1 0 cparasitic C=18f
XCRS0 RS0 0 cparasitic C=18f

* half comb: idle ports, main cells at 1, checkpoint 0 at 0
Xbit 0 0 0 0 0 0 0 0
+ VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL VDDCELL VDDCELL VDDCELL AL3 AL2 AL1 AL0 RS3 RS2 RS1 RS0 VDDCELL 0 rat_bit
Xrest 0 0 0 0 0 0 0 0
+ VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL VDDCELL
+ VDDCELL VDDCELL VDDCELL VDDCELL AL3 AL2 AL1 AL0 RS3 RS2 RS1 RS0 VDDCELL 0 rat_bit m=47

.ic v(xbit.q)={vdd} v(xbit.qb)=0 v(xrest.q)={vdd} v(xrest.qb)=0
+ v(xbit.cq[0])=0 v(xbit.cqb[0])={vdd} v(xrest.cq[0])=0 v(xrest.cqb[0])={vdd}
.tran 20p 21n

.control
set num_threads=1
run

meas tran cken1 when v(cken)=vhalf rise=1 from=9n
meas tran al1 when v(al0)=vhalf rise=1 from=9n
meas tran copy1 when v(xbit.cq[0])=v90 rise=1 from=9n
meas tran q_flip_ckpt integ i(vckpt) from=9n to=15n
meas tran q_flip_cell integ i(vcell) from=9n to=15n
meas tran q_same_ckpt integ i(vckpt) from=15n to=21n
meas tran q_same_cell integ i(vcell) from=15n to=21n

let ns = 1e9
let pj = -1e12 * vsupply
let t_line = (al1 - cken1) * ns
let t_copy = (copy1 - cken1) * ns
let e_flip_driver = q_flip_ckpt * pj
let e_flip_cells = q_flip_cell * pj
let e_same_driver = q_same_ckpt * pj
let e_same_cells = q_same_cell * pj
echo "checkpoint_line_ns = $&t_line"
echo "checkpoint_copy_ns = $&t_copy"
echo "checkpoint_flip_driver_pj = $&e_flip_driver"
echo "checkpoint_flip_cells_pj = $&e_flip_cells"
echo "checkpoint_same_driver_pj = $&e_same_driver"
echo "checkpoint_same_cells_pj = $&e_same_cells"
.endc
.end

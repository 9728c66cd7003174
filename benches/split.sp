* Esstash bitline split at sense enable under supply ripple, both modes

* Ports 0 and 1 read entry 15 (Q = 1) and entry 14 (Q = 0) of the critical column in
* one cycle while checkpoint 0 is allocated with opposite data in all 96 cells. The
* supply has a 120 mV square ripple at 200 MHz behind 0.5 ohm. A first run in each mode
* finds the development window, from precharge release to sense enable, and then a rising
* and a falling ripple edge are each placed across it in 0.1 ns steps.

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.param mode = 0
.param rdelay = 0.3n
.param rsign = -1
.csparam ripple_lead = {ripple_edge_ns*0.5n}
.param edge_clock = 2n
.csparam edge_clock_c = {edge_clock}

* supply with ripple behind 0.5 ohm
Vdd VDDS 0 {vdd}
Vripple VDDS VDDR PULSE({-rsign*ripple_vpp/2} {rsign*ripple_vpp/2} {rdelay}
+ {ripple_edge_ns*1n} {ripple_edge_ns*1n} {0.5e-6/ripple_mhz - ripple_edge_ns*1n} {1e-6/ripple_mhz})
Rsupply VDDR VDD {supply_ohm}

* stimulus through 50 ohm and kit buffers
.include $ROOT/benches/pin_driver.spice
Vclk s_clk 0 PWL(0 0 {edge_clock} 0 {edge_clock + 50p} {vdd})
Vhigh s_high 0 {vdd}
Vlow s_low 0 0
Vmode s_mode 0 {mode*vdd}
Xpclk s_clk CLK VDD 0 pin_driver
Xpmode s_mode MODE VDD 0 pin_driver
Xphigh s_high HIGH VDD 0 pin_driver
Xplow s_low LOW VDD 0 pin_driver

* clock and registers: port 0 reads 15, port 1 reads 14, allocate checkpoint 0
Xclock CLK CLKR CLKF VDD 0 esstash_clock
Xra0 HIGH HIGH HIGH HIGH CLKR RAQ03 RAQ02 RAQ01 RAQ00 VDD 0 esstash_reg4
Xra1 HIGH HIGH HIGH LOW CLKR RAQ13 RAQ12 RAQ11 RAQ10 VDD 0 esstash_reg4
Xre0 HIGH CLKR REQ0 REQB0 VDD 0 in_reg
Xre1 HIGH CLKR REQ1 REQB1 VDD 0 in_reg
Xmode MODE CLKR MODEQ MODEQB VDD 0 in_reg
Xalloc LOW LOW LOW HIGH CLKR AI3 AI2 AI1 AI0 VDD 0 esstash_reg4
Xrestore LOW LOW LOW LOW CLKR RI3 RI2 RI1 RI0 VDD 0 esstash_reg4
Xrisingload 0 CLKR RLQ RLQB VDD 0 in_reg m=20
Xfallingload 0 CLKF FLQ FLQB VDD 0 in_reg m=22

* timing and checkpoint lines
Xtiming CLKR MODEQ RESTORING WLEN SAE PCHB CKEN WWEN VDD 0 timing
XCSAE SAE 0 cparasitic C=80f
XCPCHB PCHB 0 cparasitic C=80f
Xckpt AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L RESTORING VDD 0 ckpt_driver
XCAL3 AL3L 0 cparasitic C=220f
XCAL2 AL2L 0 cparasitic C=220f
XCAL1 AL1L 0 cparasitic C=220f
XCAL0 AL0L 0 cparasitic C=220f
XCRS3 RS3L 0 cparasitic C=220f
XCRS2 RS2L 0 cparasitic C=220f
XCRS1 RS1L 0 cparasitic C=220f
XCRS0 RS0L 0 cparasitic C=220f

* decoders of ports 0 and 1
Xdec0 RAQ03 RAQ02 RAQ01 RAQ00 REQ0 WLEN
+ WL15P0 WL14P0 WL13P0 WL12P0 WL11P0 WL10P0 WL9P0 WL8P0 WL7P0 WL6P0 WL5P0 WL4P0 WL3P0 WL2P0 WL1P0 WL0P0
+ VDD 0 row_decoder
Xdec1 RAQ13 RAQ12 RAQ11 RAQ10 REQ1 WLEN
+ WL15P1 WL14P1 WL13P1 WL12P1 WL11P1 WL10P1 WL9P1 WL8P1 WL7P1 WL6P1 WL5P1 WL4P1 WL3P1 WL2P1 WL1P1 WL0P1
+ VDD 0 row_decoder

* wordline loads: rows 15 and 14 have bit 5 in full, the others are lumped
Xrow15 0 0 0 0 WL15P1 WL15P0 0 0 0 esstash_row_load cells=5
Xrow14 0 0 0 0 WL14P1 WL14P0 0 0 0 esstash_row_load cells=5
Xrow13 0 0 0 0 WL13P1 WL13P0 0 0 0 esstash_row_load cells=6
Xrow12 0 0 0 0 WL12P1 WL12P0 0 0 0 esstash_row_load cells=6
Xrow11 0 0 0 0 WL11P1 WL11P0 0 0 0 esstash_row_load cells=6
Xrow10 0 0 0 0 WL10P1 WL10P0 0 0 0 esstash_row_load cells=6
Xrow9 0 0 0 0 WL9P1 WL9P0 0 0 0 esstash_row_load cells=6
Xrow8 0 0 0 0 WL8P1 WL8P0 0 0 0 esstash_row_load cells=6
Xrow7 0 0 0 0 WL7P1 WL7P0 0 0 0 esstash_row_load cells=6
Xrow6 0 0 0 0 WL6P1 WL6P0 0 0 0 esstash_row_load cells=6
Xrow5 0 0 0 0 WL5P1 WL5P0 0 0 0 esstash_row_load cells=6
Xrow4 0 0 0 0 WL4P1 WL4P0 0 0 0 esstash_row_load cells=6
Xrow3 0 0 0 0 WL3P1 WL3P0 0 0 0 esstash_row_load cells=6
Xrow2 0 0 0 0 WL2P1 WL2P0 0 0 0 esstash_row_load cells=6
Xrow1 0 0 0 0 WL1P1 WL1P0 0 0 0 esstash_row_load cells=6
Xrow0 0 0 0 0 WL0P1 WL0P0 0 0 0 esstash_row_load cells=6

* critical column, entries 15 and 14 in full, and the other 94 cells on the lines
Xbit15 0 0 0 0 WL15P1 WL15P0 0 0
+ VDD VDD VDD VDD RBL1 RBL0 VDD VDD VDD VDD RBLB1 RBLB0
+ VDD VDD VDD VDD AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit
Xbit14 0 0 0 0 WL14P1 WL14P0 0 0
+ VDD VDD VDD VDD RBL1 RBL0 VDD VDD VDD VDD RBLB1 RBLB0
+ VDD VDD VDD VDD AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit
Xrest 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit m=94
Xcolumn VDD VDD VDD VDD RBL1 RBL0 VDD VDD VDD VDD RBLB1 RBLB0
+ VDD VDD VDD VDD 0 esstash_column_load cells=14
XCRBL0 RBL0 0 cparasitic C=32f
XCRBLB0 RBLB0 0 cparasitic C=32f
XCRBL1 RBL1 0 cparasitic C=32f
XCRBLB1 RBLB1 0 cparasitic C=32f

* column periphery of ports 0 and 1, the other 34 on SAE and PCHB as loads
Xpc0 RBL0 RBLB0 PCHB VDD precharge
Xpc1 RBL1 RBLB1 PCHB VDD precharge
Xsa0 RBL0 RBLB0 SAE REQ0 RD0 VDD 0 sense_amp
Xsa1 RBL1 RBLB1 SAE REQ1 RD1 VDD 0 sense_amp
Xpcload IDLEBL IDLEBL PCHB VDD precharge m=34
Xsaload IDLEBL IDLEBL SAE 0 IDLERD VDD 0 sense_amp m=34
Ridle IDLEBL VDD 1
XCRD0 RD0 0 cparasitic C=12f
XCRD1 RD1 0 cparasitic C=12f

* main data opposite to checkpoint 0 in every cell
.ic v(xbit15.q)={vdd} v(xbit15.qb)=0 v(xbit15.cq[0])=0 v(xbit15.cqb[0])={vdd}
.ic v(xbit14.q)=0 v(xbit14.qb)={vdd} v(xbit14.cq[0])={vdd} v(xbit14.cqb[0])=0
.ic v(xrest.q)={vdd} v(xrest.qb)=0 v(xrest.cq[0])=0 v(xrest.cqb[0])={vdd}
.tran 20p 5n

.control
set num_threads=1
save pchb sae rbl0 rblb0 rbl1 rblb1

* loop state lives in the constant plot, made before the first run
let worst = vector(2)
let mode_index = 0
let polarity = 0
let sign = 0
let step = 0
let steps = 0
let start = 0
let open_time = 0
let sense_time = 0
let smallest = 0
let runs = 0
while mode_index lt 2
  alterparam mode = $&mode_index

* window from a run whose ripple edge falls after sense enable
  alterparam rsign = -1
  alterparam rdelay = 4.5n
  reset
  run
  meas tran open when v(pchb)=vhalf rise=1 from=$&edge_clock_c
  meas tran sense when v(sae)=vhalf rise=1 from=$&edge_clock_c
  let open_time = open
  let sense_time = sense
  meas tran one_hi find v(rbl0) when v(sae)=vhalf rise=1 
  meas tran one_lo find v(rblb0) when v(sae)=vhalf rise=1
  meas tran zero_hi find v(rblb1) when v(sae)=vhalf rise=1
  meas tran zero_lo find v(rbl1) when v(sae)=vhalf rise=1
  let smallest = one_hi - one_lo
  if zero_hi - zero_lo lt smallest
    let smallest = zero_hi - zero_lo
  end
  let steps = floor((sense_time - open_time) / 0.1n) + 1

* each edge polarity across the window
  let polarity = 0
  while polarity lt 2
    let sign = 2 * polarity - 1
    alterparam rsign = $&sign
    let step = 0
    while step lt steps
      let start = open_time + step * 0.1n - ripple_lead
      alterparam rdelay = $&start
      reset
      run
      meas tran one_hi find v(rbl0) when v(sae)=vhalf rise=1
      meas tran one_lo find v(rblb0) when v(sae)=vhalf rise=1
      meas tran zero_hi find v(rblb1) when v(sae)=vhalf rise=1
      meas tran zero_lo find v(rbl1) when v(sae)=vhalf rise=1
      let runs = runs + 1
      if one_hi - one_lo lt smallest
        let smallest = one_hi - one_lo
      end
      if zero_hi - zero_lo lt smallest
        let smallest = zero_hi - zero_lo
      end
      let step = step + 1
    end
    let polarity = polarity + 1
  end
  let worst[mode_index] = 1000 * smallest
  let window_ns = 1e9 * (sense_time - open_time)
  if mode_index = 0
    echo "window_fast_ns = $&window_ns"
  else
    echo "window_robust_ns = $&window_ns"
  end
  let mode_index = mode_index + 1
end
let split_fast = worst[0]
let split_robust = worst[1]
echo "ripple_runs = $&runs"
echo "split_fast_mv = $&split_fast"
echo "split_robust_mv = $&split_robust"
.endc
.end

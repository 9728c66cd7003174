* Esstash allocate and restore of every checkpoint, both data, timed from CLK rising

* Cell A (entry 15, bit 5) starts with Q = 1 and checkpoints 0 1 0 1, and cell B
* (entry 15, bit 4) with the complement. The sequence r0 r1 a0 r2 a1 r3 a2 r1 a3 changes
* both cells at every step, so each checkpoint is allocated and restored once with each
* value, and the first two restores come back to back from checkpoints of opposite data.
* A and B sit on the upper half comb with 46 more cells (one m = 46 cell with A's data),
* and the lower half comb carries 48. Every command is valid only in the 0.3 ns before its
* edge, with the opposite value outside, so it reaches the latches at its window's edge.

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.csparam vlow = {0.3*vdd}
.csparam vhigh = {0.7*vdd}
.csparam v10 = {0.1*vdd}
.csparam v90 = {0.9*vdd}
.csparam vsupply = {vdd}

* supply
Vdd VDD 0 {vdd}

* stimulus through 50 ps bridges, 50 ohm and kit buffers
* CLK gets a buffer strong enough for the slice's clock input, so its pin edge lines up
* with the data pins' and each input's window holds at the pins.
.include $ROOT/benches/pin_driver.spice

Astimulus [d_clk d_al3 d_al2 d_al1 d_al0 d_rs3 d_rs2 d_rs1 d_rs0] stimulus
.model stimulus d_source(input_file="$ROOT/tests/cases/checkpoint.vec")
Abridge [d_clk d_al3 d_al2 d_al1 d_al0 d_rs3 d_rs2 d_rs1 d_rs0] [s_clk s_al3 s_al2 s_al1 s_al0 s_rs3 s_rs2 s_rs1 s_rs0] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xpal3 s_al3 AL3 VDD 0 pin_driver
Xpal2 s_al2 AL2 VDD 0 pin_driver
Xpal1 s_al1 AL1 VDD 0 pin_driver
Xpal0 s_al0 AL0 VDD 0 pin_driver
Xprs3 s_rs3 RS3 VDD 0 pin_driver
Xprs2 s_rs2 RS2 VDD 0 pin_driver
Xprs1 s_rs1 RS1 VDD 0 pin_driver
Xprs0 s_rs0 RS0 VDD 0 pin_driver

* clock and latches; the slice's other 31 latches load the clock
Xclock CLK CLKR VDD 0 esstash_clock
Xalloc AL3 AL2 AL1 AL0 CLKR AI3 AI2 AI1 AI0 VDD 0 esstash_latch4
Xrestore RS3 RS2 RS1 RS0 CLKR RI3 RI2 RI1 RI0 VDD 0 esstash_latch4
Xlatchload 0 CLKR LQ VDD 0 in_latch m=31

* timing, no read; six idle read decoders load WLEN, two write decoders and the write
* enables WWEN, and every precharge PCHB
Xtiming CLKR 0 0 0 0 0 0 0 RESTORING RESTORING_LOW WLEN SAE5 SAE4 SAE3 SAE2 SAE1 SAE0 PCHB CKEN WWEN VDD 0 timing
XCPCHB PCHB 0 cparasitic C=80f
Xpcload VDD VDD PCHB VDD precharge m=36
Xrdload 0 0 0 0 0 WLEN
+ NR15 NR14 NR13 NR12 NR11 NR10 NR9 NR8 NR7 NR6 NR5 NR4 NR3 NR2 NR1 NR0 VDD 0 row_decoder m=6
Xwwload 0 0 0 0 0 WWEN
+ NW15 NW14 NW13 NW12 NW11 NW10 NW9 NW8 NW7 NW6 NW5 NW4 NW3 NW2 NW1 NW0 VDD 0 row_decoder m=2
Xwenload WENL 0 WWEN VDD 0 sg13g2_and2_2 m=12

* checkpoint lines, one driver a half comb
Xckpt AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L RESTORING RESTORING_LOW VDD 0 ckpt_driver
Xckptlo AI3 AI2 AI1 AI0 RI3 RI2 RI1 RI0 CKEN AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO RESTORING RESTORING_LOW VDD 0 ckpt_driver
* spine of each half comb, 90 um of Metal3; the cells carry the rest of the line
XCAL3L AL3L 0 cparasitic C=18f
XCAL2L AL2L 0 cparasitic C=18f
XCAL1L AL1L 0 cparasitic C=18f
XCAL0L AL0L 0 cparasitic C=18f
XCRS3L RS3L 0 cparasitic C=18f
XCRS2L RS2L 0 cparasitic C=18f
XCRS1L RS1L 0 cparasitic C=18f
XCRS0L RS0L 0 cparasitic C=18f
XCAL3LO AL3LO 0 cparasitic C=18f
XCAL2LO AL2LO 0 cparasitic C=18f
XCAL1LO AL1LO 0 cparasitic C=18f
XCAL0LO AL0LO 0 cparasitic C=18f
XCRS3LO RS3LO 0 cparasitic C=18f
XCRS2LO RS2LO 0 cparasitic C=18f
XCRS1LO RS1LO 0 cparasitic C=18f
XCRS0LO RS0LO 0 cparasitic C=18f

* cells, ports idle
Xa 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit
Xb 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit
Xrest 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3L AL2L AL1L AL0L RS3L RS2L RS1L RS0L VDD 0 rat_bit m=46
Xlower 0 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ AL3LO AL2LO AL1LO AL0LO RS3LO RS2LO RS1LO RS0LO VDD 0 rat_bit m=48

.ic v(xa.q)={vdd} v(xa.qb)=0
+ v(xa.cq[0])=0 v(xa.cqb[0])={vdd} v(xa.cq[1])={vdd} v(xa.cqb[1])=0
+ v(xa.cq[2])=0 v(xa.cqb[2])={vdd} v(xa.cq[3])={vdd} v(xa.cqb[3])=0
.ic v(xb.q)=0 v(xb.qb)={vdd}
+ v(xb.cq[0])={vdd} v(xb.cqb[0])=0 v(xb.cq[1])=0 v(xb.cqb[1])={vdd}
+ v(xb.cq[2])={vdd} v(xb.cqb[2])=0 v(xb.cq[3])=0 v(xb.cqb[3])={vdd}
.ic v(xrest.q)={vdd} v(xrest.qb)=0
+ v(xrest.cq[0])=0 v(xrest.cqb[0])={vdd} v(xrest.cq[1])={vdd} v(xrest.cqb[1])=0
+ v(xrest.cq[2])=0 v(xrest.cqb[2])={vdd} v(xrest.cq[3])={vdd} v(xrest.cqb[3])=0
.ic v(xlower.q)={vdd} v(xlower.qb)=0
+ v(xlower.cq[0])=0 v(xlower.cqb[0])={vdd} v(xlower.cq[1])={vdd} v(xlower.cqb[1])=0
+ v(xlower.cq[2])=0 v(xlower.cqb[2])={vdd} v(xlower.cq[3])={vdd} v(xlower.cqb[3])=0
.tran 50p 69n

.control
set num_threads=1
run

* cell A after each cycle; B must hold the complement
compose expect_q values 1 0 1 1 0 0 1 1 0 0
compose expect_c0 values 0 0 0 1 1 1 1 1 1 1
compose expect_c1 values 1 1 1 1 1 0 0 0 0 0
compose expect_c2 values 0 0 0 0 0 0 0 1 1 1
compose expect_c3 values 1 1 1 1 1 1 1 1 1 0
let checkpoint_errors = 0
let cycle = 0
while cycle lt 10
  let at = (8.9 + 6 * cycle) * 1e-9
  meas tran qa find v(xa.q) at=$&at
  meas tran qb find v(xb.q) at=$&at
  meas tran c0a find v(xa.cq[0]) at=$&at
  meas tran c0b find v(xb.cq[0]) at=$&at
  meas tran c1a find v(xa.cq[1]) at=$&at
  meas tran c1b find v(xb.cq[1]) at=$&at
  meas tran c2a find v(xa.cq[2]) at=$&at
  meas tran c2b find v(xb.cq[2]) at=$&at
  meas tran c3a find v(xa.cq[3]) at=$&at
  meas tran c3b find v(xb.cq[3]) at=$&at
  let sample = vector(10)
  let expect = vector(10)
  let sample[0] = qa
  let sample[1] = c0a
  let sample[2] = c1a
  let sample[3] = c2a
  let sample[4] = c3a
  let sample[5] = qb
  let sample[6] = c0b
  let sample[7] = c1b
  let sample[8] = c2b
  let sample[9] = c3b
  let expect[0] = expect_q[cycle]
  let expect[1] = expect_c0[cycle]
  let expect[2] = expect_c1[cycle]
  let expect[3] = expect_c2[cycle]
  let expect[4] = expect_c3[cycle]
  let expect[5] = 1 - expect_q[cycle]
  let expect[6] = 1 - expect_c0[cycle]
  let expect[7] = 1 - expect_c1[cycle]
  let expect[8] = 1 - expect_c2[cycle]
  let expect[9] = 1 - expect_c3[cycle]
  let wrong = expect * (sample lt vhigh) + (1 - expect) * (sample gt vlow)
  let checkpoint_errors = checkpoint_errors + floor(mean(wrong) * length(wrong) + 0.5)
  let cycle = cycle + 1
end

* commands of cycles 0 to 10: kind 1 allocates, 2 restores, checkpoint number
compose kind values 0 2 2 1 2 1 2 1 2 1 0
compose which values 0 0 1 0 2 1 3 2 1 3 0

* the write pulse runs after every cycle but a restore
let cycle = 0
while cycle lt 10
  let from = (6 + 6 * cycle) * 1e-9
  let to = (8.95 + 6 * cycle) * 1e-9
  meas tran pulse max v(wwen) from=$&from to=$&to
  if kind[cycle] = 2
    let checkpoint_errors = checkpoint_errors + (pulse gt v10)
  else
    let checkpoint_errors = checkpoint_errors + (pulse lt v90)
  end
  let cycle = cycle + 1
end
echo "checkpoint_errors = $&checkpoint_errors"

* highest level of every unselected ALLOC and RESTORE line in each cycle, in % of VDD
let cycle = 0
while cycle lt 11
  let from = (3 + 6 * cycle) * 1e-9
  let to = (8.95 + 6 * cycle) * 1e-9
  let peak = 0
  foreach k 0 1 2 3
    foreach half l lo
      meas tran line max v(al{$k}{$half}) from=$&from to=$&to
      let chosen = (kind[cycle] eq 1) * (which[cycle] eq $k)
      let peak = max(peak, line * (1 - chosen))
      meas tran line max v(rs{$k}{$half}) from=$&from to=$&to
      let chosen = (kind[cycle] eq 2) * (which[cycle] eq $k)
      let peak = max(peak, line * (1 - chosen))
    end
  end
  let unselected = 100 * peak / vsupply
  echo "unselected_line_pct = $&unselected"
  let cycle = cycle + 1
end

* rising edges of CLK at the pin that capture the nine commands
meas tran edge1 when v(clk)=vhalf rise=1 from=8.5n
meas tran edge2 when v(clk)=vhalf rise=1 from=14.5n
meas tran edge3 when v(clk)=vhalf rise=1 from=20.5n
meas tran edge4 when v(clk)=vhalf rise=1 from=26.5n
meas tran edge5 when v(clk)=vhalf rise=1 from=32.5n
meas tran edge6 when v(clk)=vhalf rise=1 from=38.5n
meas tran edge7 when v(clk)=vhalf rise=1 from=44.5n
meas tran edge8 when v(clk)=vhalf rise=1 from=50.5n
meas tran edge9 when v(clk)=vhalf rise=1 from=56.5n

* node at 90 % of its new level
meas tran a1 when v(xa.q)=v10 fall=1 from=$&edge1
meas tran b1 when v(xb.q)=v90 rise=1 from=$&edge1
meas tran a2 when v(xa.q)=v90 rise=1 from=$&edge2
meas tran b2 when v(xb.q)=v10 fall=1 from=$&edge2
meas tran a3 when v(xa.cq[0])=v90 rise=1 from=$&edge3
meas tran b3 when v(xb.cq[0])=v10 fall=1 from=$&edge3
meas tran a4 when v(xa.q)=v10 fall=1 from=$&edge4
meas tran b4 when v(xb.q)=v90 rise=1 from=$&edge4
meas tran a5 when v(xa.cq[1])=v10 fall=1 from=$&edge5
meas tran b5 when v(xb.cq[1])=v90 rise=1 from=$&edge5
meas tran a6 when v(xa.q)=v90 rise=1 from=$&edge6
meas tran b6 when v(xb.q)=v10 fall=1 from=$&edge6
meas tran a7 when v(xa.cq[2])=v90 rise=1 from=$&edge7
meas tran b7 when v(xb.cq[2])=v10 fall=1 from=$&edge7
meas tran a8 when v(xa.q)=v10 fall=1 from=$&edge8
meas tran b8 when v(xb.q)=v90 rise=1 from=$&edge8
meas tran a9 when v(xa.cq[3])=v10 fall=1 from=$&edge9
meas tran b9 when v(xb.cq[3])=v90 rise=1 from=$&edge9

let restores = vector(10)
let restores[0] = a1 - edge1
let restores[1] = b1 - edge1
let restores[2] = a2 - edge2
let restores[3] = b2 - edge2
let restores[4] = a4 - edge4
let restores[5] = b4 - edge4
let restores[6] = a6 - edge6
let restores[7] = b6 - edge6
let restores[8] = a8 - edge8
let restores[9] = b8 - edge8
let allocates = vector(8)
let allocates[0] = a3 - edge3
let allocates[1] = b3 - edge3
let allocates[2] = a5 - edge5
let allocates[3] = b5 - edge5
let allocates[4] = a7 - edge7
let allocates[5] = b7 - edge7
let allocates[6] = a9 - edge9
let allocates[7] = b9 - edge9
let restore_worst = 1e9 * vecmax(restores)
let allocate_worst = 1e9 * vecmax(allocates)
if checkpoint_errors = 0
  echo "allocate_ns = $&allocate_worst"
  echo "restore_ns = $&restore_worst"
end
.endc
.end

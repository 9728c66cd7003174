* Esstash input register setup, hold and clock-to-Q at the slice pin, clock insertion included

* CLK reaches its pin through the kit buffer the other benches use, and each D
* through the pin driver that carries a controller output. One register sits on
* the slice's rising-edge clock and one on its falling-edge clock, with the slice's
* other registers as their load, and both are searched in the same runs. Each limit
* is a binary search of 12 steps on the D edge, for rising and falling data; the
* figures are pin to pin. A last pair of runs gives each D its new value only in
* the 0.3 ns before its edge, as the controller may.

.include $ROOT/spice/esstash_slice.spice
.include $ROOT/benches/pin_driver.spice
.csparam vhalf = {vdd/2}
.param first = 0
.param ta = 2n
.param tb = 7n
.param first_falling = 0
.param ta_falling = 3n
.param tb_falling = 7n
.csparam edge_rising = 3n
.csparam edge_falling = 4n

* supply
Vdd VDD 0 {vdd}

* stimulus: CLK rises at 1 ns and 3 ns and falls at 2 ns and 4 ns; each D is its
* first value, then its complement from ta to tb
Vclk s_clk 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
Vd s_d 0 PWL(0 {first*vdd} {ta} {first*vdd} {ta+50p} {(1-first)*vdd} {tb} {(1-first)*vdd} {tb+50p} {first*vdd})
Vdf s_df 0 PWL(0 {first_falling*vdd} {ta_falling} {first_falling*vdd} {ta_falling+50p} {(1-first_falling)*vdd}
+ {tb_falling} {(1-first_falling)*vdd} {tb_falling+50p} {first_falling*vdd})
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xpd s_d D VDD 0 pin_driver
Xpdf s_df DF VDD 0 pin_driver

* registers on the slice clock, the slice's other registers as load
Xclock CLK CLKR CLKF VDD 0 esstash_clock
Xdut D CLKR Q QB VDD 0 in_reg
Xdutf DF CLKF QF QFB VDD 0 in_reg
Xrisingload 0 CLKR RLQ RLQB VDD 0 in_reg m=38
Xfallingload 0 CLKF FLQ FLQB VDD 0 in_reg m=21
XCQ Q 0 cparasitic C=20f
XCQB QB 0 cparasitic C=20f
XCQF QF 0 cparasitic C=20f
XCQFB QFB 0 cparasitic C=20f

.tran 5p 5.5n

.control
set num_threads=1
save clk d df q qf

* loop state lives in the constant plot, made before the first run
let search_errors = 0
let window_errors = 0
let window_falling_errors = 0
let data = 0
let step = 0
let lo = 0
let hi = 0
let lo_falling = 0
let hi_falling = 0
let offset = 0
let offset_falling = 0
let start = 0
let stop = 0
let pass = 0
let pass_falling = 0
let hi_pin = 0
let hi_pin_falling = 0
let setup = vector(2)
let hold = vector(2)
let setup_falling = vector(2)
let hold_falling = vector(2)
let clock_to_q = vector(4)

* setup: D changes to the captured value s before the edge; pass when Q takes it
let data = 0
while data lt 2
  let lo = -0.2e-9
  let hi = 0.8e-9
  let lo_falling = -0.2e-9
  let hi_falling = 0.8e-9
  let step = 0
  while step lt 12
    if step = 0
      let offset = hi
      let offset_falling = hi_falling
    else
      if step = 1
        let offset = lo
        let offset_falling = lo_falling
      else
        let offset = (lo + hi) / 2
        let offset_falling = (lo_falling + hi_falling) / 2
      end
    end
    let start = edge_rising - offset
    let stop = edge_falling - offset_falling
    alterparam first = $&data
    alterparam ta = $&start
    alterparam tb = 7n
    alterparam first_falling = $&data
    alterparam ta_falling = $&stop
    alterparam tb_falling = 7n
    reset
    run
    meas tran clk_pin when v(clk)=vhalf rise=2
    meas tran clk_pin_falling when v(clk)=vhalf fall=2
    meas tran d_pin when v(d)=vhalf cross=1
    meas tran d_pin_falling when v(df)=vhalf cross=1
    meas tran q_after find v(q) at=4.5n
    meas tran q_after_falling find v(qf) at=5.4n
    let pass = (1 - data) * (q_after gt vhalf) + data * (q_after lt vhalf)
    let pass_falling = (1 - data) * (q_after_falling gt vhalf) + data * (q_after_falling lt vhalf)
    if step = 0
      let search_errors = search_errors + 2 - pass - pass_falling
      let hi_pin = clk_pin - d_pin
      let hi_pin_falling = clk_pin_falling - d_pin_falling
    else
      if step = 1
        let search_errors = search_errors + pass + pass_falling
      else
        if pass = 1
          let hi = offset
          let hi_pin = clk_pin - d_pin
        else
          let lo = offset
        end
        if pass_falling = 1
          let hi_falling = offset_falling
          let hi_pin_falling = clk_pin_falling - d_pin_falling
        else
          let lo_falling = offset_falling
        end
      end
    end
    let step = step + 1
  end
  let setup[data] = hi_pin
  let setup_falling[data] = hi_pin_falling
  let data = data + 1
end

* hold: the captured value is held until h after the edge; pass when Q keeps it
* The first step holds D well past the edge, so it also gives clock-to-Q.
let data = 0
while data lt 2
  let lo = -0.5e-9
  let hi = 0.5e-9
  let lo_falling = -0.5e-9
  let hi_falling = 0.5e-9
  let step = 0
  while step lt 12
    if step = 0
      let offset = hi
      let offset_falling = hi_falling
    else
      if step = 1
        let offset = lo
        let offset_falling = lo_falling
      else
        let offset = (lo + hi) / 2
        let offset_falling = (lo_falling + hi_falling) / 2
      end
    end
    let start = edge_rising + offset
    let stop = edge_falling + offset_falling
    alterparam first = $&data
    alterparam ta = 2n
    alterparam tb = $&start
    alterparam first_falling = $&data
    alterparam ta_falling = 3n
    alterparam tb_falling = $&stop
    reset
    run
    meas tran clk_pin when v(clk)=vhalf rise=2
    meas tran clk_pin_falling when v(clk)=vhalf fall=2
    meas tran d_pin when v(d)=vhalf cross=2
    meas tran d_pin_falling when v(df)=vhalf cross=2
    meas tran q_after find v(q) at=4.5n
    meas tran q_after_falling find v(qf) at=5.4n
    let pass = (1 - data) * (q_after gt vhalf) + data * (q_after lt vhalf)
    let pass_falling = (1 - data) * (q_after_falling gt vhalf) + data * (q_after_falling lt vhalf)
    if step = 0
      let search_errors = search_errors + 2 - pass - pass_falling
      let hi_pin = d_pin - clk_pin
      let hi_pin_falling = d_pin_falling - clk_pin_falling
      meas tran q_edge when v(q)=vhalf cross=1 from=$&clk_pin
      meas tran q_edge_falling when v(qf)=vhalf cross=1 from=$&clk_pin_falling
      let clock_to_q[data] = q_edge - clk_pin
      let clock_to_q[data + 2] = q_edge_falling - clk_pin_falling
    else
      if step = 1
        let search_errors = search_errors + pass + pass_falling
      else
        if pass = 1
          let hi = offset
          let hi_pin = d_pin - clk_pin
        else
          let lo = offset
        end
        if pass_falling = 1
          let hi_falling = offset_falling
          let hi_pin_falling = d_pin_falling - clk_pin_falling
        else
          let lo_falling = offset_falling
        end
      end
    end
    let step = step + 1
  end
  let hold[data] = hi_pin
  let hold_falling[data] = hi_pin_falling
  let data = data + 1
end

* window: the new value only in the 0.3 ns before the edge, the old one outside
let data = 0
while data lt 2
  let start = edge_rising - 0.3n
  let stop = edge_falling - 0.3n
  alterparam first = $&data
  alterparam ta = $&start
  alterparam tb = $&edge_rising
  alterparam first_falling = $&data
  alterparam ta_falling = $&stop
  alterparam tb_falling = $&edge_falling
  reset
  run
  meas tran q_after find v(q) at=4.5n
  meas tran q_after_falling find v(qf) at=5.4n
  let pass = (1 - data) * (q_after gt vhalf) + data * (q_after lt vhalf)
  let pass_falling = (1 - data) * (q_after_falling gt vhalf) + data * (q_after_falling lt vhalf)
  let window_errors = window_errors + 1 - pass
  let window_falling_errors = window_falling_errors + 1 - pass_falling
  let data = data + 1
end
echo "window_errors = $&window_errors"
echo "window_falling_errors = $&window_falling_errors"

echo "search_errors = $&search_errors"
let setup_worst = 1e9 * vecmax(setup)
let hold_worst = 1e9 * vecmax(hold)
let setup_falling_worst = 1e9 * vecmax(setup_falling)
let hold_falling_worst = 1e9 * vecmax(hold_falling)
let clock_to_q_rising = 1e9 * max(clock_to_q[0], clock_to_q[1])
let clock_to_q_falling = 1e9 * max(clock_to_q[2], clock_to_q[3])
if search_errors = 0
  echo "setup_ns = $&setup_worst"
  echo "hold_ns = $&hold_worst"
  echo "setup_falling_ns = $&setup_falling_worst"
  echo "hold_falling_ns = $&hold_falling_worst"
  echo "clock_to_q_ns = $&clock_to_q_rising"
  echo "clock_to_q_falling_ns = $&clock_to_q_falling"
end
.endc
.end

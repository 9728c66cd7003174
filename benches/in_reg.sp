* Esstash input register setup and hold at the slice pin, clock insertion included

* CLK reaches its pin through the kit buffer the other benches use, D through
* the kit buffer that carries a controller output, and the register sits on the slice's
* clock buffer with the other registers as its load. Each
* limit is a binary search of 12 steps on the D edge, for rising and falling data; the
* figures are pin to pin. A last pair of runs gives D its new value only in the 0.3 ns
* before the edge, as the controller may.

.include $ROOT/spice/esstash_slice.spice
.csparam vhalf = {vdd/2}
.param first = 0
.param ta = 2n
.param tb = 6n
.csparam edge_source = 3n

* supply
Vdd VDD 0 {vdd}

* stimulus: CLK rises at 1 ns and 3 ns; D is first, then its complement from ta to tb
Vclk s_clk 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
Vd s_d 0 PWL(0 {first*vdd} {ta} {first*vdd} {ta+50p} {(1-first)*vdd} {tb} {(1-first)*vdd} {tb+50p} {first*vdd})
Rclk s_clk m_clk 50
Rd s_d m_d 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xbd D m_d VDD 0 sg13g2_buf_1

* register on the slice clock, the slice's other registers as load
Xclock CLK CLKR CLKF VDD 0 esstash_clock
Xdut D CLKR Q QB VDD 0 in_reg
Xrisingload 0 CLKR RLQ RLQB VDD 0 in_reg m=38
Xfallingload 0 CLKF FLQ FLQB VDD 0 in_reg m=22
XCQ Q 0 cparasitic C=20f
XCQB QB 0 cparasitic C=20f

.tran 5p 5n

.control
set num_threads=1
save clk d q

* loop state lives in the constant plot, made before the first run
let search_errors = 0
let window_errors = 0
let data = 0
let step = 0
let lo = 0
let hi = 0
let offset = 0
let start = 0
let stop = 0
let pass = 0
let hi_pin = 0
let setup = vector(2)
let hold = vector(2)

* setup: D changes to the captured value s before the edge; pass when Q takes it
let data = 0
while data lt 2
  let lo = -0.2e-9
  let hi = 0.8e-9
  let step = 0
  while step lt 14
    if step = 0
      let offset = hi
    else
      if step = 1
        let offset = lo
      else
        let offset = (lo + hi) / 2
      end
    end
    let start = edge_source - offset
    alterparam first = $&data
    alterparam ta = $&start
    alterparam tb = 6n
    reset
    run
    meas tran clk_pin when v(clk)=vhalf rise=2
    meas tran d_pin when v(d)=vhalf cross=1
    meas tran q_after find v(q) at=4.5n
    let pass = (1 - data) * (q_after gt vhalf) + data * (q_after lt vhalf)
    if step = 0
      if pass = 0
        let search_errors = search_errors + 1
      end
      let hi_pin = clk_pin - d_pin
    else
      if step = 1
        if pass = 1
          let search_errors = search_errors + 1
        end
      else
        if pass = 1
          let hi = offset
          let hi_pin = clk_pin - d_pin
        else
          let lo = offset
        end
      end
    end
    let step = step + 1
  end
  let setup[data] = hi_pin
  let data = data + 1
end

* hold: the captured value is held until h after the edge; pass when Q keeps it
let data = 0
while data lt 2
  let lo = -0.5e-9
  let hi = 0.5e-9
  let step = 0
  while step lt 14
    if step = 0
      let offset = hi
    else
      if step = 1
        let offset = lo
      else
        let offset = (lo + hi) / 2
      end
    end
    let stop = edge_source + offset
    alterparam first = $&data
    alterparam ta = 2n
    alterparam tb = $&stop
    reset
    run
    meas tran clk_pin when v(clk)=vhalf rise=2
    meas tran d_pin when v(d)=vhalf cross=2
    meas tran q_after find v(q) at=4.5n
    let pass = (1 - data) * (q_after gt vhalf) + data * (q_after lt vhalf)
    if step = 0
      if pass = 0
        let search_errors = search_errors + 1
      end
      let hi_pin = d_pin - clk_pin
    else
      if step = 1
        if pass = 1
          let search_errors = search_errors + 1
        end
      else
        if pass = 1
          let hi = offset
          let hi_pin = d_pin - clk_pin
        else
          let lo = offset
        end
      end
    end
    let step = step + 1
  end
  let hold[data] = hi_pin
  let data = data + 1
end

* window: the new value only in the 0.3 ns before the edge, the old one outside
let window_errors = 0
let data = 0
while data lt 2
  let start = edge_source - 0.3n
  alterparam first = $&data
  alterparam ta = $&start
  alterparam tb = $&edge_source
  reset
  run
  meas tran q_after find v(q) at=4.5n
  let pass = (1 - data) * (q_after gt vhalf) + data * (q_after lt vhalf)
  let window_errors = window_errors + 1 - pass
  let data = data + 1
end
echo "window_errors = $&window_errors"

echo "search_errors = $&search_errors"
let setup_worst = 1e9 * vecmax(setup)
let hold_worst = 1e9 * vecmax(hold)
if search_errors = 0
  echo "setup_ns = $&setup_worst"
  echo "hold_ns = $&hold_worst"
end
.endc
.end

* Esstash read-side input latch: setup, hold, settle, reopen and energy at the slice pin

* CLK reaches its pin through the kit buffer the other benches use, and D through the
* pin driver that carries a controller output. The latch sits on the slice clock with
* the other 38 read-side latches and the timing block's clock input as load. Setup and
* hold are binary searches of 12 steps on the D edge, for rising and falling data, and
* pass when Q holds the new value through the high phase; the figures are pin to pin.
* The window runs give D its new value at the pin only in the 0.3 ns before the edge,
* and give settle (CLK rising to Q) and reopen (CLK falling to Q leaving its level).
* Energy is the latch's own supply over 6 ns cycles, and the clock buffer's apart.

.include $ROOT/spice/esstash_slice.spice
.include $ROOT/benches/pin_driver.spice
.csparam vhalf = {vdd/2}
.csparam vrail = {vdd}
.param first = 0
.param ta = 2n
.param tb = 30n
.param toggle = 0
.csparam edge = 3n

* supplies: the latch and the clock buffer each on their own, for their energy
Vdd VDD 0 {vdd}
Vlatch VDDL 0 {vdd}
Vclock VDDC 0 {vdd}

* stimulus: CLK rises at 3 ns and every 6 ns after, high for half the cycle; D is its
* first value, then its complement from ta to tb, plus the energy runs' two toggles
Vclk s_clk 0 PULSE(0 {vdd} 2.975n 50p 50p 2.95n 6n)
Vd s_d s_toggle PWL(0 {first*vdd} {ta} {first*vdd} {ta+50p} {(1-first)*vdd} {tb} {(1-first)*vdd} {tb+50p} {first*vdd})
Vtoggle s_toggle 0 PWL(0 0 9.475n 0 9.525n {toggle*vdd} 15.475n {toggle*vdd} 15.525n 0)
Rclk s_clk m_clk 50
Xbclk CLK m_clk VDD 0 sg13g2_buf_8
Xpd s_d D VDD 0 pin_driver

* the slice clock and its load
Xclock CLK CLKR VDDC 0 esstash_clock
Xdut D CLKR Q VDDL 0 in_latch
Xlatchload 0 CLKR LQ VDD 0 in_latch m=38
XCQ Q 0 cparasitic C=20f

* the timing block's clock input, as its first inverter
XMtimingp TCKB CLKR VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMtimingn TCKB CLKR 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCtiming TCKB 0 cparasitic C=10f

.tran 5p 7n

.control
set num_threads=1
save clk d q i(vlatch) i(vclock)

* loop state lives in the constant plot, made before the first run
let search_errors = 0
let window_errors = 0
let glitch_errors = 0
let data = 0
let step = 0
let lo = 0
let hi = 0
let offset = 0
let start = 0
let stop = 0
let pass = 0
let hi_pin = 0
let new_high = 0
let q_from = 0
let q_to = 0
let level = 0
let setup = vector(2)
let hold = vector(2)
let settle = vector(2)
let reopen = vector(2)
let width = vector(2)
let d_delay = vector(2)
let clk_pin = 0
let clk_pin_falling = 0
let energy_toggle = 0
let energy_steady = 0
let energy_clock = 0
let glitch = 0
let sign = 0

* pin delays, so that the window runs place D's edges at the pin: D rises at 1 ns and
* falls at 2 ns at its source, CLK rises at 3 ns
alterparam first = 0
alterparam ta = 1n
alterparam tb = 2n
reset
run
meas tran d_pin_rise when v(d)=vhalf rise=1
meas tran d_pin_fall when v(d)=vhalf fall=1
meas tran clk_at_pin when v(clk)=vhalf rise=1
let d_delay[0] = d_pin_rise - 1.025e-9
let d_delay[1] = d_pin_fall - 2.025e-9
let clk_pin = clk_at_pin

* setup: D changes to the captured value s before the edge; pass when Q has it 1 ns
* after the edge and still has it just before CLK falls
let data = 0
while data lt 2
  let lo = -0.2e-9
  let hi = 0.8e-9
  let step = 0
  while step lt 12
    if step = 0
      let offset = hi
    else
      if step = 1
        let offset = lo
      else
        let offset = (lo + hi) / 2
      end
    end
    let start = edge - offset
    alterparam first = $&data
    alterparam ta = $&start
    alterparam tb = 30n
    reset
    run
    meas tran clk_pin when v(clk)=vhalf rise=1
    meas tran d_pin when v(d)=vhalf cross=1
    meas tran q_early find v(q) at=4n
    meas tran q_late find v(q) at=5.9n
    let pass = (1 - data) * (q_early gt vhalf) * (q_late gt vhalf) + data * (q_early lt vhalf) * (q_late lt vhalf)
    if step = 0
      let search_errors = search_errors + 1 - pass
      let hi_pin = clk_pin - d_pin
    else
      if step = 1
        let search_errors = search_errors + pass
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
  while step lt 12
    if step = 0
      let offset = hi
    else
      if step = 1
        let offset = lo
      else
        let offset = (lo + hi) / 2
      end
    end
    let stop = edge + offset
    alterparam first = $&data
    alterparam ta = 2n
    alterparam tb = $&stop
    reset
    run
    meas tran clk_pin when v(clk)=vhalf rise=1
    meas tran d_pin when v(d)=vhalf cross=2
    meas tran q_early find v(q) at=4n
    meas tran q_late find v(q) at=5.9n
    let pass = (1 - data) * (q_early gt vhalf) * (q_late gt vhalf) + data * (q_early lt vhalf) * (q_late lt vhalf)
    if step = 0
      let search_errors = search_errors + 1 - pass
      let hi_pin = d_pin - clk_pin
    else
      if step = 1
        let search_errors = search_errors + pass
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

* window: the new value at the pin only in the 0.3 ns before the edge, the old one
* outside; Q must hold it within 10% of its rail from 0.5 ns after the edge until CLK
* falls. Settle is CLK rising to Q at VDD/2, reopen is CLK falling to Q 10% of VDD away
* from the captured level.
let data = 0
while data lt 2
  let new_high = 1 - data
  let start = clk_pin - 0.3e-9 - d_delay[data] - 25e-12
  let stop = clk_pin - d_delay[1 - data] - 25e-12
  alterparam first = $&data
  alterparam ta = $&start
  alterparam tb = $&stop
  reset
  run
  meas tran clk_pin when v(clk)=vhalf rise=1
  meas tran clk_pin_falling when v(clk)=vhalf fall=1
  meas tran d_pin when v(d)=vhalf cross=1
  meas tran d_pin_back when v(d)=vhalf cross=2
  let width[data] = d_pin_back - d_pin
  let q_from = clk_pin + 0.5e-9
  let q_to = clk_pin_falling
  meas tran q_low min v(q) from=$&q_from to=$&q_to
  meas tran q_high max v(q) from=$&q_from to=$&q_to
  let pass = new_high * (q_low gt 0.9 * vrail) + data * (q_high lt 0.1 * vrail)
  let window_errors = window_errors + 1 - pass
  meas tran q_settle when v(q)=vhalf cross=1 from=$&d_pin
  let settle[data] = q_settle - clk_pin
  let level = new_high * 0.9 * vrail + data * 0.1 * vrail
  meas tran q_reopen when v(q)=$&level cross=1 from=$&clk_pin_falling
  let reopen[data] = q_reopen - clk_pin_falling
  let data = data + 1
end

* energy over 6 ns cycles from each rising CLK edge at the source: D changes 0.5 ns after
* the edges at 9 and 15 ns, as a registered controller output does, and holds in the
* cycles from 3 ns and from 21 ns, which also must leave Q without a glitch
let data = 0
while data lt 2
  alterparam first = $&data
  alterparam ta = 30n
  alterparam tb = 31n
  let sign = 1 - 2 * data
  alterparam toggle = $&sign
  reset
  tran 5p 27n
  meas tran charge_steady integ i(vlatch) from=3n to=9n
  meas tran charge_first integ i(vlatch) from=9n to=15n
  meas tran charge_second integ i(vlatch) from=15n to=21n
  meas tran charge_last integ i(vlatch) from=21n to=27n
  meas tran charge_clock integ i(vclock) from=9n to=27n
  let energy_toggle = energy_toggle - vrail * (charge_first + charge_second) / 4
  let energy_steady = energy_steady - vrail * (charge_steady + charge_last) / 4
  let energy_clock = energy_clock - vrail * charge_clock / 6
  meas tran q_steady_low min v(q) from=3n to=9n
  meas tran q_steady_high max v(q) from=3n to=9n
  let glitch = data * (vrail - q_steady_low) + (1 - data) * q_steady_high
  let glitch_errors = glitch_errors + (glitch gt 0.1 * vrail)
  meas tran q_last_low min v(q) from=21n to=27n
  meas tran q_last_high max v(q) from=21n to=27n
  let glitch = data * (vrail - q_last_low) + (1 - data) * q_last_high
  let glitch_errors = glitch_errors + (glitch gt 0.1 * vrail)
  let data = data + 1
end

echo "search_errors = $&search_errors"
echo "window_errors = $&window_errors"
echo "glitch_errors = $&glitch_errors"
let setup_worst = 1e9 * vecmax(setup)
let hold_worst = 1e9 * vecmax(hold)
let settle_worst = 1e9 * vecmax(settle)
let reopen_shortest = 1e9 * vecmin(reopen)
let window_width = 1e9 * vecmax(width)
let toggle_fj = 1e15 * energy_toggle
let steady_fj = 1e15 * energy_steady
let clock_fj = 1e15 * energy_clock
if search_errors = 0
  echo "setup_ns = $&setup_worst"
  echo "hold_ns = $&hold_worst"
end
echo "window_width_ns = $&window_width"
echo "settle_ns = $&settle_worst"
echo "reopen_ns = $&reopen_shortest"
echo "toggle_fj = $&toggle_fj"
echo "steady_fj = $&steady_fj"
echo "clock_tree_fj = $&clock_fj"
.endc
.end

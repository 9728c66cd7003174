* Sense amplifier input offset, binary search with RD preset low and preset high

.param vcm=0.075

* supply
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.5

* bitlines with the column's precharge devices, both lines start at VDD
XC1 BL 0 cparasitic C=45f
XC2 BLB 0 cparasitic C=45f
XMPBL BL PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMPBLB BLB PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMPEQ BL PCHB BLB VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
RBL bld BL 2k
RBLB blbd BLB 2k
RPCHB vpchb PCHB 100
VPCHB vpchb 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.9n {vdd} 0.95n 0 3.05n 0 3.1n {vdd})

* The first read sets RD with a 300 mV split, low (preset 0, BL falls) or high
* (preset 1, BLB falls). The latch stays fired up to 0.8 ns after SAE falls, so the
* precharge lasts 2.1 ns. With less, a latch node still low from the preset leaves a
* split of its own on the lines. In the measured read both lines move by vcm -+ dv/2,
* the common mode of a fast read, and settle for five bitline time constants. The loop
* sets preset and dv on two DC sources, which needs no reset between runs.
Vpreset preset 0 0
Vdv dv 0 0
Vfirst first 0 PWL(0 0 0.15n 0 0.3n 1 0.9n 1 1.05n 0)
Vsecond second 0 PWL(0 0 2.9n 0 3.05n 1)
Bbl bld 0 V = {vdd} - 0.3 * (1 - V(preset)) * V(first) - ({vcm} - V(dv) / 2) * V(second)
Bblb blbd 0 V = {vdd} - 0.3 * V(preset) * V(first) - ({vcm} + V(dv) / 2) * V(second)

* enable and sense enable, 50 ps edges, 0.3 ns pulses as from the timing block
REN ven EN 100
VEN ven 0 {vdd}
RSAE vsae SAE 100
VSAE vsae 0 PWL(0 0 0.5n 0 0.55n {vdd} 0.8n {vdd} 0.85n 0 3.5n 0 3.55n {vdd} 3.8n {vdd} 3.85n 0)

Xsa BL BLB SAE EN RD VDD 0 sense_amp
XC3 RD 0 cparasitic C=12f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(RD) v(vsup)
let presetvalue = 0
while presetvalue lt 2
  alter vpreset dc = $&presetvalue

* the two ends first, then ten halvings to a 0.12 mV bracket
  let low = -60
  let high = 60
  let failed = 0
  let step = 0
  while step lt 12
    if step = 0
      let dvtry = high
    else
      if step = 1
        let dvtry = low
      else
        let dvtry = (low + high) / 2
      end
    end
    let dvvolt = dvtry / 1000
    alter vdv dc = $&dvvolt
    tran 40p 5n

* RD is read after the latch has let go; a failed measure leaves -100
    let before = -100
    let after = -100
    meas tran before find v(RD) at=3.45n
    meas tran after find v(RD) at=4.95n
    let supply = v(vsup)[0]
    if before lt -50 | after lt -50
      let failed = 1
    end
    if presetvalue = 0 & before gt 0.2 * supply
      let failed = 1
    end
    if presetvalue = 1 & before lt 0.8 * supply
      let failed = 1
    end
    let one = after gt 0.5 * supply
    if step = 0 & one = 0
      let failed = 1
    end
    if step = 1 & one = 1
      let failed = 1
    end
    if step gt 1
      if one
        let high = dvtry
      else
        let low = dvtry
      end
    end
    let step = step + 1
  end

  let offset = (low + high) / 2
  if failed = 0
    if presetvalue = 0
      echo "offset_rd_low_mv = $&offset"
    else
      echo "offset_rd_high_mv = $&offset"
    end
  end
  let presetvalue = presetvalue + 1
end
.endc
.end

* sense amplifier input offset
.param dv=0
.param vcm=0.075

* supply
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.5

* bitlines, both lines start at VDD
XC1 BL 0 cparasitic C=45f
XC2 BLB 0 cparasitic C=45f
RBL bld BL 2k
RBLB blbd BLB 2k

* The first read presets RD to 0 with a large split, the second one is the
* measured read. Both lines move by vcm -+ dv/2, the common mode of a fast read.
VBL bld 0 PWL(0 {vdd} 0.5n {vdd} 0.7n {vdd-0.3} 1.5n {vdd-0.3} 1.7n {vdd}
+ 2.5n {vdd} 2.7n {vdd-vcm+dv/2})
VBLB blbd 0 PWL(0 {vdd} 2.5n {vdd} 2.7n {vdd-vcm-dv/2})

* enable and sense enable, 50 ps edges
REN ven EN 100
VEN ven 0 {vdd}
RSAE vsae SAE 100
VSAE vsae 0 PWL(0 0 1n 0 1.05n {vdd} 1.3n {vdd} 1.35n 0 3n 0 3.05n {vdd} 3.3n {vdd} 3.35n 0)

Xsa BL BLB SAE EN RD VDD 0 sense_amp
XC3 RD 0 cparasitic C=12f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(RD) v(vsup)
set low = -60
set high = 60
set failed = 0
let step = 0
while step lt 14

* first the two ends, then halve the bracket
  if step = 0
    let dvtry = $high
  else
    if step = 1
      let dvtry = $low
    else
      let dvtry = ($low + $high) / 2
    end
  end
  let dvvolt = dvtry / 1000
  alterparam dv = $&dvvolt
  reset
  tran 5p 4.5n

* preset must have left RD low, and a failed measure leaves -100
  let preset = -100
  let read = -100
  meas tran preset find v(RD) at=2.4n
  meas tran read find v(RD) at=4.4n
  let supply = v(vsup)[0]
  if preset lt -50 | read lt -50 | preset gt 0.2 * supply
    set failed = 1
  end
  let one = read gt 0.5 * supply
  if step = 0 & one = 0
    set failed = 1
  end
  if step = 1 & one = 1
    set failed = 1
  end
  if step gt 1
    if one gt 0.5
      set high = "$&dvtry"
    else
      set low = "$&dvtry"
    end
  end
  let step = step + 1
end

if $failed = 0
  let offset = ($low + $high) / 2
  echo "offset_mv = $&offset"
end
.endc
.end

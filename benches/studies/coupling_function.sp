* coupling_function: the function sequence at codes 0, 8 and 15 with chit_in from HIT to IN
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3} chit_in=5a max_step=2n
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

* the sequence runs' maximum step, read back in the control block
vstep max_step 0 {max_step}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel chit_in={chit_in}

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd) v(max_step)
set wr_singlescale

* gain from a 1 ke- hit at code 8, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
meas tran step_size avg v(max_step) from=100n to=195n
let gain = (peak - baseline) / 1000
let half = supply / 2
let high = baseline + 0.06
let low = baseline - 0.06
set gain = $&gain
set half = $&half
set high = $&high
set low = $&low
set step = $&step_size
echo "max_step = $step"
echo "gain = $gain"

* test pulse levels for 0.3, 0.7, 1, 3 and 10 ke- at 1, 3, 5, 7 and 9 us, each on top of the last
let unit = -1.602176634e-19 / 5e-15
let drop = 300 * unit
set drop1 = $&drop
let drop = 1000 * unit
set drop2 = $&drop
let drop = 2000 * unit
set drop3 = $&drop
let drop = 5000 * unit
set drop4 = $&drop
let drop = 15000 * unit
set drop5 = $&drop

foreach code 0 8 15
  alterparam code = $code
  reset

  * trip and release with VTHR falling, then rising
  alter @vtest[pwl] = [ 0 0 1 0 ]
  alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low 5u $high ]
  tran 0.5n 5u 0 5n
  meas tran trip_time when v(hit)=$half rise=1
  meas tran trip find v(vthr) at=trip_time
  meas tran release_time when v(hit)=$half fall=1
  meas tran release find v(vthr) at=release_time
  let hysteresis = (release - trip) / $gain
  echo "trip_time_$code = $&trip_time"
  echo "release_time_$code = $&release_time"
  echo "hysteresis_e_$code = $&hysteresis"

  * the charge sequence at a 500 e- threshold
  let level = trip + 500 * $gain
  alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
  alter @vtest[pwl] = [ 0 0 1u 0 1.001u $drop1 3u $drop1 3.001u $drop2 5u $drop2 5.001u $drop3 7u $drop3 7.001u $drop4 9u $drop4 9.001u $drop5 ]
  tran 0.2n 11u 0 $step
  wrdata function_code_$code v(hit) v(vddd)
end
.endc

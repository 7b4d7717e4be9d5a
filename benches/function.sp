* function: missed, false and double hits for 0.3, 0.7, 1, 3 and 10 ke- at a 500 e- threshold
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3}
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})

* the test pulse only steps down, so that no hole signal follows a hit
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd)
set wr_singlescale

* gain from a 1 ke- hit, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
let gain = (peak - baseline) / 1000
let half = supply / 2
let high = baseline + 0.06
let low = baseline - 0.06
set gain = $&gain
set half = $&half
set high = $&high
set low = $&low
set first = 1

* test pulse levels for 0.3, 0.7, 1, 3 and 10 ke- at 1, 3, 5, 7 and 9 us
set drop1 = -9.613e-3
set drop2 = -32.04e-3
set drop3 = -64.09e-3
set drop4 = -160.2e-3
set drop5 = -480.7e-3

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
  echo "hysteresis_e_code_$code = $&hysteresis"

  * largest and smallest start from the first code, so that a negative one stays visible
  if $first gt 0
    set worst = $&hysteresis
    set least = $&hysteresis
    set first = 0
  end
  if hysteresis gt $worst
    set worst = $&hysteresis
  end
  if hysteresis lt $least
    set least = $&hysteresis
  end

  * the charge sequence at a 500 e- threshold
  let level = trip + 500 * $gain
  alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
  alter @vtest[pwl] = [ 0 0 1u 0 1.001u $drop1 3u $drop1 3.001u $drop2 5u $drop2 5.001u $drop3 7u $drop3 7.001u $drop4 9u $drop4 9.001u $drop5 ]
  tran 0.2n 11u 0 2n
  wrdata function_code_$code v(hit) v(vddd)
end

echo "hysteresis_e = $worst"
echo "hysteresis_least_e = $least"
.endc

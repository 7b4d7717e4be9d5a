* ripple: false hits in 10 us with 20 mV pp, 40 MHz square ripple on the supplies and one 10 ke- hit
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

* Each rail's ripple is scaled by its sign: 1 in phase, -1 in antiphase, 0 quiet.
* The default is VDDA alone.
.param ileak=0 vthr_idle={vfbk+0.3}
.param ripple_vdda=1 ripple_vddd=0 ripple_vssd=0
vdda_source vdda_s 0 {vdd}
vripple_a vdda_r vdda_s pulse({-10m*ripple_vdda} {10m*ripple_vdda} 0 1n 1n 11.5n 25n)
rdda vdda_r vdda_bus 1
vddd_source vddd_s 0 {vddd}
vripple_d vddd_r vddd_s pulse({-10m*ripple_vddd} {10m*ripple_vddd} 0 1n 1n 11.5n 25n)
rddd vddd_r vddd_bus 1
vssd_source vssd_s 0 pulse({-10m*ripple_vssd} {10m*ripple_vssd} 0 1n 1n 11.5n 25n)
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 2u 0 2.001u -320.4m)

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd)
set wr_singlescale

* gain from a 1 ke- hit, threshold and ripple out of the way
alter @vripple_a[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
alter @vripple_d[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
alter @vssd_source[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
alter @vtest[pwl] = [ 0 0 200n 0 201n -32.04m ]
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

foreach code 0 8 15
  alterparam code = $code
  reset

  * trip point with VTHR falling, no charge, no ripple
  alter @vripple_a[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
  alter @vripple_d[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
  alter @vssd_source[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
  alter @vtest[pwl] = [ 0 0 1 0 ]
  alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
  tran 0.5n 2.6u 0 5n
  meas tran trip_time when v(hit)=$half rise=1
  meas tran trip find v(vthr) at=trip_time

  * 10 us of ripple at a 500 e- threshold, 10 ke- at 2 us
  reset
  let level = trip + 500 * $gain
  alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
  tran 0.1n 10u 0 0.5n
  wrdata ripple_code_$code v(hit) v(vddd)
end
.endc

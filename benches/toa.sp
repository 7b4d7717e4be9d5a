* toa: 1 ke- hit at a 500 e- threshold, test-pulse edge to HIT at mid-supply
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
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd)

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

foreach code 0 8 15
  alterparam code = $code
  reset

  * trip point with VTHR falling, no charge
  alter @vtest[pwl] = [ 0 0 1 0 ]
  alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
  tran 0.5n 2.6u 0 5n
  meas tran trip_time when v(hit)=$half rise=1
  meas tran trip find v(vthr) at=trip_time

  * 1 ke- at a 500 e- threshold
  let level = trip + 500 * $gain
  alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
  alter @vtest[pwl] = [ 0 0 200n 0 201n -32.04m ]
  tran 0.1n 300n
  meas tran hit_time when v(hit)=$half rise=1
  let delay = (hit_time - 200.5n) * 1e9
  echo "delay_ns_code_$code = $&delay"
  if $first gt 0
    set worst = $&delay
    set first = 0
  end
  if delay gt $worst
    set worst = $&delay
  end
end

echo "delay_ns = $worst"
.endc

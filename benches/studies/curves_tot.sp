* curves_tot: ToT against charge from 0.6 to 300 ke- at a 500 e- threshold, code 8
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3}
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

* the discharge is (Ikrum - Ileak)/2, so the runs stretch by this factor
vstretch stretch 0 {3n/max(ikrum - ileak, 0.1n)}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vfbk) v(vthr) v(hit) v(vddd) v(stretch)
set wr_singlescale

* rest and gain from a 1 ke- hit, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran rest_low min v(xdut.out) from=100n to=195n
meas tran rest_high max v(xdut.out) from=100n to=195n
meas tran vfbk_rest avg v(vfbk) from=100n to=195n
meas tran rest_hit max v(hit) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
meas tran stretch avg v(stretch) from=100n to=195n
let half = supply / 2
let quiet = (rest_hit lt half) & (rest_high - rest_low lt 2e-3)
print quiet
set stretch = $&stretch

* a pixel that fires at rest or has no steady baseline gets no threshold
if quiet
  let gain = (peak - baseline) / 1000
  let high = baseline + 0.06
  let low = baseline - 0.06
  set gain = $&gain
  set half = $&half
  set high = $&high
  set low = $&low

  * trip point with VTHR falling, no charge
  alter @vtest[pwl] = [ 0 0 1 0 ]
  alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
  tran 0.5n 2.6u 0 5n
  meas tran trip_time when v(hit)=$half rise=1
  meas tran trip find v(vthr) at=trip_time
  let level = trip + 500 * $gain
  print level
  alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]

  * each charge from rest; the quiet tail takes a long step
  foreach charge 600 1000 2000 3000 5000 10000 20000 30000 50000 100000 200000 300000
    let drop = -$charge * 1.602176634e-19 / 5e-15
    let stop = 1.5u + $charge * 0.15n * $stretch
    alter @vtest[pwl] = [ 0 0 200n 0 201n $&drop ]
    tran 0.5n $&stop 0 20n
    wrdata tot_$charge v(hit) v(vddd)
  end
end
.endc

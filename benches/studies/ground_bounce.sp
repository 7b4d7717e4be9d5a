* ground_bounce: a 40 MHz square bounce of the pixel's VSSA pin against node 0 with one 10 ke- hit at 2 us
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3} bounce=2m max_step=0.5n
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

* VSSA and every body in the pixel move against the sensor's return, the test pulse and the column
vbounce vssa_s 0 pulse({-bounce/2} {bounce/2} 0 1n 1n 11.5n 25n)
rssa vssa_s vssa 1

* the bounce runs' maximum step, read back in the control block
vstep max_step 0 {max_step}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd vssa vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd) v(max_step)
set wr_singlescale

foreach code 0 8 15
  alterparam code = $code
  reset

  * gain from a 1 ke- hit, threshold and bounce out of the way
  alter @vbounce[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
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

  * trip point with VTHR falling, no charge
  alter @vtest[pwl] = [ 0 0 1 0 ]
  alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
  tran 0.5n 2.6u 0 5n
  meas tran trip_time when v(hit)=$half rise=1
  meas tran trip find v(vthr) at=trip_time
  let level = trip + 500 * $gain
  set threshold = $&level
  echo "gain_$code = $gain"
  echo "trip_time_$code = $&trip_time"
  echo "trip_$code = $&trip"
  echo "level_$code = $threshold"

  * Take reset back to the bounce of the netlist, which starts at its low level, so
  * the first edge is a whole peak-to-peak step.
  reset
  alter @vthreshold[pwl] = [ 0 $threshold 1 $threshold ]
  alter @vtest[pwl] = [ 0 0 2u 0 2.001u -320.435m ]
  tran 0.1n 10u 0 $step
  wrdata bounce_code_$code v(hit) v(xdut.out) v(vddd)
end
echo "max_step = $step"
.endc

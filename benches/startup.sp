* startup: supplies, biases and threshold ramp over ramp_time, then OUT settles to rest and HIT stays low
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

.param startup_level=0 vthr_idle={vfbk+0.3} max_step=1u
vdda_source vdda_s 0 pwl(0 {vdd*startup_level} {ramp_time} {vdd})
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 pwl(0 {vddd*startup_level} {ramp_time} {vddd})
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle*startup_level} {ramp_time} {vthr_idle})
vtest pulse 0 0

* the power-up run's maximum step and the ramp time, read back in the control block
vstep max_step 0 {max_step}
vramp ramp 0 {ramp_time}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd) v(max_step) v(ramp)
set wr_singlescale

* rest values with everything up
alterparam startup_level = 1
reset
alter @vtest[pwl] = [ 0 0 200n 0 201n -32.04m ]
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
meas tran step_size avg v(max_step) from=100n to=195n
meas tran ramp_size avg v(ramp) from=100n to=195n
set step = $&step_size
set ramp = $&ramp_size
echo "rest_out = $&baseline"
let gain = (peak - baseline) / 1000
let half = supply / 2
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
set level = $&level

* power-up from zero at a 500 e- threshold
alterparam startup_level = 0
reset
alter @vthreshold[pwl] = [ 0 0 $ramp $level ]
tran 10n 1200u 0 $step uic
wrdata startup v(xdut.out) v(hit) v(vddd)
.endc

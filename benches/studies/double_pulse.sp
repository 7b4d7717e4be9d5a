* double_pulse: a hit of second e- at delay after a hit of first e-, at a 500 e- threshold and code 8
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

* second = 0 leaves the first hit alone. A test pulse step of 32.04353268 uV is one electron on 5 fF.
.param ileak=0 vthr_idle={vfbk+0.3} first=30000 second=1000 delay=5u max_step=20n
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n {-first * 32.04353268u} {200n + delay} {-first * 32.04353268u}
+ {201n + delay} {-(first + second) * 32.04353268u})

* A corner every 0.5 ns for 600 ns from each hit caps the step through its rise and the
* 1 ke- ToT, because ngspice stops at every corner of a source. The quiet spans run at max_step.
vgrid_first grid_first 0 pulse(0 1m 195n 0.5n 0.5n 0 1n 605)
rgrid_first grid_first 0 1k
vgrid_second grid_second 0 pulse(0 1m {195n + delay} 0.5n 0.5n 0 1n {second > 0 ? 605 : 1})
rgrid_second grid_second 0 1k

* the length and the maximum step of the hit run, read back in the control block
vstop stop 0 {second > 0 ? max(3.2u + first * 0.2n, 3.2u + delay + second * 0.2n) : 3.2u + first * 0.2n}
vstep max_step 0 {max_step}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd) v(stop) v(max_step)
set wr_singlescale

* gain from a 1 ke- hit, threshold out of the way
alter @vtest[pwl] = [ 0 0 200n 0 201n -32.04m ]
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
meas tran stop_time avg v(stop) from=100n to=195n
meas tran step_size avg v(max_step) from=100n to=195n
let gain = (peak - baseline) / 1000
let half = supply / 2
let high = baseline + 0.06
let low = baseline - 0.06
set gain = $&gain
set half = $&half
set high = $&high
set low = $&low
set stop = $&stop_time
set step = $&step_size

* trip point with VTHR falling, no charge
alter @vtest[pwl] = [ 0 0 1 0 ]
alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
tran 0.5n 2.6u 0 5n
meas tran trip_time when v(hit)=$half rise=1
meas tran trip find v(vthr) at=trip_time
let level = trip + 500 * $gain
set level = $&level
echo "gain = $gain"
echo "trip_time = $&trip_time"
echo "trip = $&trip"
echo "max_step = $step"

* Take reset back to the hits of the netlist, at a 500 e- threshold.
reset
alter @vthreshold[pwl] = [ 0 $level 1 $level ]
tran 0.5n $stop 0 $step
wrdata hits v(hit) v(xdut.out) v(vddd)
.endc

* coupling_tot: ToT and extra HIT pulses of single 1 to 100 ke- hits with chit_in from HIT to IN
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3} chit_in=5a max_step=20n
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

* the hit runs' maximum step, read back in the control block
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

* trip point with VTHR falling, no charge
alter @vtest[pwl] = [ 0 0 1 0 ]
alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
tran 0.5n 2.6u 0 5n
meas tran trip_time when v(hit)=$half rise=1
meas tran trip find v(vthr) at=trip_time
echo "trip_time = $&trip_time"
let level = trip + 500 * $gain
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]

* Each hit runs on for 1 us past the tot bench's stop, because a re-fire at the
* release of HIT comes a few hundred ns after it.
foreach charge 1000 3000 10000 30000 100000
  let drop = -$charge * 1.602176634e-19 / 5e-15
  let stop = 2.5u + $charge * 0.15n
  alter @vtest[pwl] = [ 0 0 200n 0 201n $&drop ]
  tran 0.5n $&stop 0 $step
  wrdata tot_$charge v(hit) v(vddd)
end
.endc

* large_hit: IN, OUT and ToT under 100 and 300 ke- hits at a 500 e- threshold, code 8, Ikrum 3 nA
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3} max_step=20n
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

* the hit runs' maximum step, read back in the control block
vstep step 0 {max_step}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(in) v(xdut.out) v(vthr) v(hit) v(vddd) v(step)
set wr_singlescale

* gain from a 1 ke- hit, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
meas tran max_step avg v(step) from=100n to=195n
let gain = (peak - baseline) / 1000
let half = supply / 2
let high = baseline + 0.06
let low = baseline - 0.06
print gain
set gain = $&gain
set half = $&half
set high = $&high
set low = $&low
set step = $&max_step

* trip point with VTHR falling, no charge
alter @vtest[pwl] = [ 0 0 1 0 ]
alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
tran 0.5n 2.6u 0 5n
meas tran trip_time when v(hit)=$half rise=1
meas tran trip find v(vthr) at=trip_time
let level = trip + 500 * $gain
print level
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]

* each charge from rest for 0.2 ns an electron, about twice the ToT of 300 ke-
foreach charge 100000 300000
  let drop = -$charge * 1.602176634e-19 / 5e-15
  let stop = 1.5u + $charge * 0.2n
  alter @vtest[pwl] = [ 0 0 200n 0 201n $&drop ]
  tran 0.5n $&stop 0 $step
  wrdata large_$charge v(hit) v(in) v(xdut.out) v(vddd)
end
.endc

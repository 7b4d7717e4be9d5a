* count_rate: Poisson train of 13.5 ke- hits at a 500 e- threshold, code 8, with the single-hit ToT and the Cc time constant
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3}
.param rate=100k charge=13500 istep=50p length=400u max_step=20n
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

* hits pull their charge out of IN, and vinject reads back what went in
vinject in inject 0
ihit inject 0 pwl(0 0 1 0)

* parameters for the control block
vrate rate 0 {rate}
vcharge charge 0 {charge}
vistep istep 0 {istep}
vlength length 0 {length}
vstep max_step 0 {max_step}
vstretch stretch 0 {3n/max(ikrum - ileak, 0.1n)}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd) v(rate) v(charge) v(istep) v(length) v(max_step) v(stretch) i(vinject)
set wr_singlescale

* gain from a 1 ke- hit, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
meas tran rate avg v(rate) from=100n to=195n
meas tran charge avg v(charge) from=100n to=195n
meas tran istep avg v(istep) from=100n to=195n
meas tran length avg v(length) from=100n to=195n
meas tran max_step avg v(max_step) from=100n to=195n
meas tran stretch avg v(stretch) from=100n to=195n
let gain = (peak - baseline) / 1000
let half = supply / 2
let high = baseline + 0.06
let low = baseline - 0.06
set gain = $&gain
set half = $&half
set high = $&high
set low = $&low
set rate = $&rate
set charge = $&charge
set istep = $&istep
set length = $&length
set max_step = $&max_step
set stretch = $&stretch
let gain_uv_per_e = gain * 1e6
print gain_uv_per_e

* trip point with VTHR falling, no charge
alter @vtest[pwl] = [ 0 0 1 0 ]
alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
tran 0.5n 2.6u 0 5n
meas tran trip_time when v(hit)=$half rise=1
meas tran trip find v(vthr) at=trip_time
let level = trip + 500 * $gain
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
print trip level

* Cc time constant from a small current step at IN. OUT jumps with the fast
* loop and then creeps to its final shift with the Cc time constant.
let step_stop = 2u + 200u * $stretch
let step_from = step_stop - 20u * $stretch
let early = 2u + 10u * $stretch
let late = 2u + 40u * $stretch
set step_stop = $&step_stop
set step_from = $&step_from
set early = $&early
set late = $&late
alter @ihit[pwl] = [ 0 0 2u 0 2.01u $istep 1 $istep ]
tran 10n $step_stop 0 200n
wrdata step v(xdut.out)
meas tran step_final avg v(xdut.out) from=$step_from to=$step_stop
meas tran step_early find v(xdut.out) at=$early
meas tran step_late find v(xdut.out) at=$late
let tau = ($late - $early) / ln((step_early - step_final) / (step_late - step_final))
let tau_us = tau * 1e6
set tau = $&tau
print tau_us

* single hit, 2.5 ns of charge
let amplitude = $charge * 1.602176634e-19 / 2.5n
set amplitude = $&amplitude
let single_stop = 2u + 4u * $stretch
alter @ihit[pwl] = [ 0 0 1u 0 1.0005u $amplitude 1.0025u $amplitude 1.003u 0 ]
tran 0.2n $&single_stop 0 5n
meas tran single_rise when v(hit)=$half rise=1
meas tran single_fall when v(hit)=$half fall=1
let tot_ns = (single_fall - single_rise) * 1e9
print tot_ns

* the train starts after 2 us of rest and lasts at least five time constants.
* Its draws follow the seed that signoff sets in the header (.option seed),
* because signoff refuses setseed. Hits keep 5 ns apart so that the PWL times
* always rise, and the gaps keep their mean of 1/rate.
let start = 2u
let train = $length
if train lt 5 * $tau
  let train = 5 * $tau
end
let stop = start + train
let train_start_us = start * 1e6
let train_us = train * 1e6
print train_start_us train_us
let draws = floor($rate * train * 1.5 + 50)
let gaps = exponential(0 * vector(draws) + 1 / $rate - 5n) + 5n
let wave = 0 * vector(8 * draws + 2)
let now = start + gaps[0]
let hits = 0
while now lt stop
  if hits ge draws - 1
    echo "error: the train used up its $&draws draws"
    break
  end
  let index = 8 * hits + 2
  let wave[index] = now
  let wave[index + 2] = now + 0.5n
  let wave[index + 3] = $amplitude
  let wave[index + 4] = now + 2.5n
  let wave[index + 5] = $amplitude
  let wave[index + 6] = now + 3n
  let hits = hits + 1
  let now = now + gaps[hits]
end
print hits
let last = 8 * hits + 1
let wave = wave[0, $&last]
alter @ihit[pwl] = wave
tran 0.5n $&stop 0 $max_step
meas tran rest avg v(xdut.out) from=0.5u to=2u
wrdata train v(xdut.out) v(hit) v(vddd) i(vinject)
.endc

* pair: crosstalk from an aggressor hit into its neighbour, one pitch on along the column, through Cip and the shared lines
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param ileak=0 vthr_idle={vfbk+0.3} cip=0 charge=30000 max_step=20n

* One 55 um pitch of line at the kit's typical 88 mOhm/sq for Metal2 to Metal5. The supplies run on
* Metal4 at 5 um (0.968 ohm), the bias and threshold lines on Metal3 at 0.5 um (9.68 ohm).
.param rsupply={0.088 * 55 / 5} rbias={0.088 * 55 / 0.5}

vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})
vtest pulse 0 pwl(0 0 1 0)

* the aggressor's drop, the length of its run and the maximum step, read back in the control block
vdrop drop 0 {-charge * 1.602176634e-19 / 5e-15}
vstop stop 0 {1.5u + charge * 0.15n}
vstep step 0 {max_step}

* aggressor at the fixture's place
xaggressor in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

* victim lines, one pitch on
rpitch_vdda vdda vdda_victim {rsupply}
rpitch_vddd vddd vddd_victim {rsupply}
rpitch_vssa 0 vssa_victim {rsupply}
rpitch_vssd vssd_bus vssd_victim {rsupply}
rpitch_vthr vthr vthr_victim {rbias}
rpitch_vfbk vfbk vfbk_victim {rbias}
rpitch_vbkrum vbkrum vbkrum_victim {rbias}
rpitch_vbpre vbpre vbpre_victim {rbias}
rpitch_vcasp vcasp vcasp_victim {rbias}
rpitch_vcasn vcasn vcasn_victim {rbias}
rpitch_vbota vbota vbota_victim {rbias}
rpitch_vbgain vbgain vbgain_victim {rbias}
rpitch_vbinv vbinv vbinv_victim {rbias}
rpitch_vbdac vbdac vbdac_victim {rbias}
rpitch_vcasdac vcasdac vcasdac_victim {rbias}

* victim sensor, test input and trim code
xsensor_victim in_victim tp_victim 0 sensor ileak={ileak}
vtest_victim pulse_victim 0 pwl(0 0 200n 0 201n -32.04m)
rpulse_victim pulse_victim tp_victim 50
vtrim0_victim trim_drive0_victim vssd_victim pwl(0 {vddd*(floor(code)-2*floor(code/2))} 1 {vddd*(floor(code)-2*floor(code/2))})
vtrim1_victim trim_drive1_victim vssd_victim pwl(0 {vddd*(floor(code/2)-2*floor(code/4))} 1 {vddd*(floor(code/2)-2*floor(code/4))})
vtrim2_victim trim_drive2_victim vssd_victim pwl(0 {vddd*(floor(code/4)-2*floor(code/8))} 1 {vddd*(floor(code/4)-2*floor(code/8))})
vtrim3_victim trim_drive3_victim vssd_victim pwl(0 {vddd*(floor(code/8)-2*floor(code/16))} 1 {vddd*(floor(code/8)-2*floor(code/16))})
rtrim0_victim trim_drive0_victim trim0_victim 1k
rtrim1_victim trim_drive1_victim trim1_victim 1k
rtrim2_victim trim_drive2_victim trim2_victim 1k
rtrim3_victim trim_drive3_victim trim3_victim 1k

* inter-pixel capacitance of the sensor
cip in in_victim {cip}

xvictim in_victim hit_victim trim0_victim trim1_victim trim2_victim trim3_victim vfbk_victim vthr_victim
+ vbkrum_victim vbpre_victim vcasp_victim vcasn_victim vbota_victim vbgain_victim vbinv_victim vbdac_victim
+ vcasdac_victim vdda_victim vddd_victim vssa_victim vssd_victim pixel
xload_victim hit_victim vddd_victim vssd_victim hit_load

.option noinit
.control
save v(xvictim.out) v(vthr_victim) v(hit_victim) v(vddd_victim) v(in) v(hit) v(vddd) v(drop) v(stop) v(step)
set wr_singlescale

* victim gain, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xvictim.out) from=100n to=195n
meas tran peak max v(xvictim.out) from=200n to=700n
meas tran supply avg v(vddd_victim) from=100n to=195n
meas tran drop avg v(drop) from=100n to=195n
meas tran stop avg v(stop) from=100n to=195n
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
set drop = $&drop
set stop = $&stop

* victim trip point with VTHR falling, no charge
alter @vtest_victim[pwl] = [ 0 0 1 0 ]
alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]
tran 0.5n 2.6u 0 5n
meas tran trip_time when v(hit_victim)=$half rise=1
meas tran trip find v(vthr_victim) at=trip_time
let level = trip + 500 * $gain
print level
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]

* aggressor hit from rest, the quiet tail on a long step
alter @vtest[pwl] = [ 0 0 200n 0 201n $drop ]
tran 0.5n $stop 0 $step
wrdata pair_victim v(hit_victim) v(vddd_victim)
meas tran victim_rest avg v(xvictim.out) from=100n to=195n
meas tran victim_high max v(xvictim.out) from=200n to=$stop
meas tran victim_low min v(xvictim.out) from=200n to=$stop
meas tran aggressor_rest avg v(in) from=100n to=195n
meas tran aggressor_low min v(in) from=200n to=$stop
meas tran aggressor_rise when v(hit)=$half rise=1
meas tran aggressor_fall when v(hit)=$half fall=1
let aggressor_tot = aggressor_fall - aggressor_rise
print aggressor_tot
.endc

* power: idle power of one pixel from its own supply pins
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

.param ileak=0
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 {vfbk+0.3}
vtest pulse 0 0

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(vdda) v(vddd) i(vsense_a) i(vsense_d)
tran 1n 3u
let analog = v(vdda) * i(vsense_a)
let digital = v(vddd) * i(vsense_d)
meas tran analog_w avg analog from=1u to=3u
meas tran digital_w avg digital from=1u to=3u
meas tran analog_current avg i(vsense_a) from=1u to=3u
meas tran digital_current avg i(vsense_d) from=1u to=3u
let power_uw = (analog_w + digital_w) * 1e6
let analog_ua = analog_current * 1e6
let digital_na = digital_current * 1e9
print power_uw analog_ua digital_na
.endc

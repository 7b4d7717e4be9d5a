* gain: charge gain at the preamplifier output, 1 ke- hit
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 {vfbk+0.3}
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out) v(in)
tran 0.1n 1u
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran input_rest avg v(in) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=1u
let gain_mv_per_ke = (peak - baseline) * 1e3
let input_rest_mv = input_rest * 1e3
print gain_mv_per_ke input_rest_mv
.endc

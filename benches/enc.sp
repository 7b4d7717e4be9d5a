* enc: equivalent noise charge from .noise at OUT, over the measured gain
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 {vfbk+0.3}
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m) ac 1

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
save v(xdut.out)
tran 0.1n 1u
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=1u
let volts_per_electron = (peak - baseline) / 1000
set volts_per_electron = $&volts_per_electron

* KLU gives wrong .noise results, so the default solver stays. A narrow
* save leaves .noise with no output, so everything is saved for it.
save all
noise v(xdut.out) vtest dec 20 1k 10g
setplot noise2
let enc_e = onoise_total / $volts_per_electron
let output_noise_mv = onoise_total * 1e3
print enc_e output_noise_mv
.endc

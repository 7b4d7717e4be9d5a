* stability: CSA loop gain with Tian's probe between AMP and OUT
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

* one cut opens both the Cf loop and the Krummenacher loop
vprobe out amp dc 0 ac 1
iprobe 0 amp dc 0 ac 0
xdut in amp out hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac
+ vcasdac vdda vddd 0 vssd_bus pixel_open

.control
set wr_singlescale
ac dec 20 1k 10g
wrdata tian_voltage v(out)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
wrdata tian_current i(vprobe)
.endc

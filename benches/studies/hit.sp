* hit: one charge at a fixed threshold voltage, HIT and OUT written out
.include ../fixtures/pixel_fixture.spice
.include ../fixtures/cells.spice

.param charge=10000 vthr=0.75
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 {vthr}

* electrons through the 5 fF test capacitor at 1 us
vtest pulse 0 pwl(0 0 1u 0 1.001u {-charge*1.602176634e-19/5f})

* the discharge is (Ikrum - Ileak)/2; the run lasts 1.5 ToT of that current past the hit
vstop stop 0 {2.5u + 1.5*charge*1.602176634e-19/(max(ikrum - ileak, 0.1n)/2)}

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
set wr_singlescale
save v(hit) v(vddd) v(xdut.out) v(stop)
tran 1n 20n
meas tran stop_time avg v(stop) from=1n to=20n
set stop_time = $&stop_time
tran 0.5n $stop_time 0 5n
wrdata pixel_hit v(hit) v(vddd) v(xdut.out)
echo "stop_s = $stop_time"
.endc

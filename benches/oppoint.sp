* oppoint: operating point of the whole pixel at every trim code, with HIT low and with HIT high
.include fixtures/pixel_fixture.spice
.include fixtures/cells.spice

* VTHR 80 mV off the baseline clears the trim range and the hysteresis. Inside the
* hysteresis window the pixel has two stable states, and no bench starts there.
.param ileak=0 offset=0.08
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {vddd}
rddd vddd_s vddd_bus 1
vssd_source vssd_s 0 0
rssd vssd_s vssd_bus 1
vthreshold threshold 0 {vfbk+offset}
vtest pulse 0 0

xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 vssd_bus pixel

.option noinit
.control
* each point from scratch, so that no point starts from the one before
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam offset = 0.08
  reset
  echo "operating_point = low_$code"
  op
  let hit_v = v(hit)
  echo "hit_v = $&hit_v"

  alterparam offset = -0.08
  reset
  echo "operating_point = high_$code"
  op
  let hit_v = v(hit)
  echo "hit_v = $&hit_v"
end
.endc

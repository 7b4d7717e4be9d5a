* trim steps: current that the DAC steers into DACP less DACN at codes 0 to 15, into the discriminator's OTA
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

* the pixel's three cells, with 0 V sense sources between the DAC and the OTA
xpreamp in out out vfbk vbkrum vbpre vcasp vcasn vdda 0 preamp
xdisc out vthr ota_p ota_n hit vbota vbgain vbinv vdda vddd 0 vssd_bus disc
xdac trim0 trim1 trim2 trim3 dacp dacn vbdac vcasdac vdda vddd 0 vssd_bus trim_dac
vsense_p dacp ota_p 0
vsense_n dacn ota_n 0
xpad in 0 cparasitic c=8f
xwire_dacp dacp 0 cparasitic c=1f
xwire_dacn dacn 0 cparasitic c=1f

.option noinit
.control
set errors = 0
set previous = 0

* each code from scratch, since the trim code is static
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let steered = (i(vsense_p) - i(vsense_n)) * 1e9
  let total = (i(vsense_p) + i(vsense_n)) * 1e9
  echo "steered_na_code_$code = $&steered"
  echo "total_na_code_$code = $&total"
  if $code gt 0
    let step = steered - $previous
    echo "step_na_code_$code = $&step"
    if step le 0
      let count = $errors + 1
      set errors = $&count
    end
    * the extremes start from the first step, so any sign of step is kept
    if $code eq 1
      set least = $&step
      set largest = $&step
    end
    if step lt $least
      set least = $&step
    end
    if step gt $largest
      set largest = $&step
    end
  end
  set previous = $&steered
end

echo "errors = $errors"
echo "smallest_step_na = $least"
echo "largest_step_na = $largest"
.endc

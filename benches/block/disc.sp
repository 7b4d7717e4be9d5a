Discriminator block bench

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdda=1.2 vddd=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/disc.spice

.param baseline=0.45 step=44m iunit=53n
.param thr0=0.472 thr8=0.472 thr15=0.472
.param ktri=1 kstep=0 kend=0 kripple=0

* supplies
Vdda vdda_src 0 {vdda}
Vripple vdda_rip vdda_src pulse({-10m*kripple} {10m*kripple} 0 1n 1n 11.5n 25n)
Rdda vdda_rip vdda 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1

* bias masters at the column foot
Xmota vbota_m vbota_m vdda vdda sg13_lv_pmos w=7u l=2u ng=14
Iota vbota_m 0 2u
Cota vbota_m vdda 10p
Xmgain vbgain_m vbgain_m vdda vdda sg13_lv_pmos w=8u l=2u ng=2
Igain vbgain_m 0 2.4u
Cgain vbgain_m vdda 10p
Xminv vbinv_m vbinv_m 0 0 sg13_lv_nmos w=1u l=1u ng=1
Iinv vdda vbinv_m 1.5u
Cinv vbinv_m 0 10p

* preamplifier output as a Thevenin source
* The triangle gives the trip points, the step is a 1 ke- hit, and the last
* source is the slow end of a pulse (0.17 mV/ns) for the ripple run.
Vbase out_base 0 {baseline}
Vtri out_tri out_base pwl(0 {-50m*ktri} 20u {110m*ktri} 40u {-50m*ktri})
Vstep out_step out_tri pulse(0 {step*kstep} 2u 1n 1n 1 2)
Vend out_src out_step pwl(0 0 3u 0 3.001u {step*kend} 3.5u {step*kend} 3.759u 0)

* global threshold, one per code
Vthr0 thr_src0 0 {thr0}
Vthr8 thr_src8 0 {thr8}
Vthr15 thr_src15 0 {thr15}

* Together with the input of the cell, 300k and 2 fF give OUT a time
* constant of about 7 ns.
.subckt disc_fixture out_src thr_src vbota_m vbgain_m vbinv_m vdda vddd out thr hit dacp dacn
+ idacp=0 idacn=0
Rout out_src out 300k
Cpre out 0 2f
Rthr thr_src thr 2k
Cthr thr 0 0.5p
Idacp 0 dacp {idacp}
Idacn 0 dacn {idacn}
Rota vbota_m vbota 2k
Rgain vbgain_m vbgain 2k
Rinv vbinv_m vbinv 2k
Vsa vdda vdda_pin 0
Vsd vddd vddd_pin 0
Xdisc out thr dacp dacn hit vbota vbgain vbinv vdda_pin vddd_pin 0 0 disc
Xload hitb hit vddd 0 sg13g2_inv_1
Cload hit 0 5f
.ends

* trim codes 0, 8 and 15
X0 out_src thr_src0 vbota_m vbgain_m vbinv_m vdda vddd out0 thr0 hit0 dacp0 dacn0 disc_fixture
+ idacp={0*iunit} idacn={15*iunit}
X8 out_src thr_src8 vbota_m vbgain_m vbinv_m vdda vddd out8 thr8 hit8 dacp8 dacn8 disc_fixture
+ idacp={8*iunit} idacn={7*iunit}
X15 out_src thr_src15 vbota_m vbgain_m vbinv_m vdda vddd out15 thr15 hit15 dacp15 dacn15 disc_fixture
+ idacp={15*iunit} idacn={0*iunit}

.options method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let vthr_start = 0.472
let vtrip = 0.472
let ok = 1

* trip points, OUT ramps at 8 mV/us
save out0 out8 out15 hit0 hit8 hit15 vddd
tran 2n 40u 0 20n
let vhalf = v(vddd)[0] / 2
foreach c 0 8 15
  let up = -1
  let down = -1
  meas tran up find v(out$c) when v(hit$c)=$&vhalf rise=1
  meas tran down find v(out$c) when v(hit$c)=$&vhalf fall=1
  let trip_up_$c = up
  let trip_down_$c = down
end
set run = $curplot
setplot const
let vhalf = {$run}.vhalf
foreach c 0 8 15
  let trip_up_$c = {$run}.trip_up_$c
  let trip_down_$c = {$run}.trip_down_$c
  if trip_up_$c lt 0 or trip_down_$c lt 0
    echo "FAIL code $c: HIT did not switch on the triangle"
    let ok = 0
  end
  let hyst_$c = trip_up_$c - trip_down_$c
  let offset_$c = trip_up_$c - vthr_start
end
let lsb = (offset_15 - offset_0) / 15

* Each VTHR is moved so that the rising trip point sits at baseline + 22 mV
* (500 e-). The step and the ripple run both use these thresholds.
let thr_0 = vthr_start + vtrip - trip_up_0
let thr_8 = vthr_start + vtrip - trip_up_8
let thr_15 = vthr_start + vtrip - trip_up_15
alterparam thr0 = $&thr_0
alterparam thr8 = $&thr_8
alterparam thr15 = $&thr_15
alterparam ktri = 0
alterparam kstep = 1
reset

* idle, then a 1 ke- step at 2 us
save out0 out8 out15 hit0 hit8 hit15 dacp0 dacn0 dacp8 dacn8 dacp15 dacn15 vddd
save x8.vbota x8.vbgain x8.vbinv
save v.x0.vsa#branch v.x8.vsa#branch v.x15.vsa#branch v.x0.vsd#branch v.x8.vsd#branch v.x15.vsd#branch
tran 0.05n 2.1u 0 0.5n
foreach c 0 8 15
  let tc = -1
  let th = -1
  meas tran tc when v(out$c)=$&vtrip rise=1 td=1.9u
  meas tran th when v(hit$c)=$&vhalf rise=1 td=1.9u
  let delay_$c = th - tc
  if tc lt 0 or th lt tc
    let delay_$c = 1
  end
  meas tran idda_$c avg i(v.x{$c}.vsa) from=1.5u to=1.95u
  meas tran iddd_$c avg i(v.x{$c}.vsd) from=1.5u to=1.95u
  meas tran vdacp_$c avg v(dacp$c) from=1.5u to=1.95u
  meas tran vdacn_$c avg v(dacn$c) from=1.5u to=1.95u
  meas tran vdacp_min_$c min v(dacp$c) from=1.95u to=2.1u
  meas tran vdacn_max_$c max v(dacn$c) from=1.95u to=2.1u
end
meas tran vbota avg v(x8.vbota) from=1.5u to=1.95u
meas tran vbgain avg v(x8.vbgain) from=1.5u to=1.95u
meas tran vbinv avg v(x8.vbinv) from=1.5u to=1.95u
meas tran t10 when v(out8)=0.4544 rise=1 td=1.9u
meas tran t90 when v(out8)=0.4896 rise=1 td=1.9u
let out_rise = t90 - t10
set run = $curplot
setplot const
foreach name out_rise vbota vbgain vbinv
  let {$name} = {$run}.{$name}
end
foreach c 0 8 15
  foreach name delay idda iddd vdacp vdacn vdacp_min vdacn_max
    let {$name}_$c = {$run}.{$name}_$c
  end
end

* 20 mV pp ripple on VDDA with OUT at baseline, then a hit whose slow end
* must release HIT exactly once
alterparam kstep = 0
alterparam kend = 1
alterparam kripple = 1
reset
save hit0 hit8 hit15 vddd out0 out8 out15 thr0 thr8 thr15
tran 0.05n 4.5u 0 0.2n
foreach c 0 8 15
  let input$c = v(out$c) - v(thr$c)
  meas tran ripple_in_$c pp input$c from=1u to=3u
  meas tran ripple_hit_$c max v(hit$c) from=0.5u to=3u
  let first = -1
  let release = -1
  let rise2 = -1
  let fall2 = -1
  meas tran first when v(hit$c)=$&vhalf cross=1
  meas tran release when v(hit$c)=$&vhalf fall=1
  meas tran rise2 when v(hit$c)=$&vhalf rise=2
  meas tran fall2 when v(hit$c)=$&vhalf fall=2
  let ripple_ok_$c = (first gt 3e-6) and (release gt 3.5e-6) and (rise2 lt 0) and (fall2 lt 0)
end
set run = $curplot
setplot const
foreach c 0 8 15
  foreach name ripple_ok ripple_in ripple_hit
    let {$name}_$c = {$run}.{$name}_$c
  end
end

* results
echo
echo "code  trip_up_mV  trip_down_mV  hyst_mV  offset_mV  delay_ns  idda_uA  iddd_nA  dacp_V  dacn_V  ripple_ok"
foreach c 0 8 15
  let a = trip_up_$c * 1000
  let b = trip_down_$c * 1000
  let h = hyst_$c * 1000
  let o = offset_$c * 1000
  let d = delay_$c * 1e9
  let ia = idda_$c * 1e6
  let id = iddd_$c * 1e9
  let vp = vdacp_$c
  let vn = vdacn_$c
  let r = ripple_ok_$c
  echo "$c  $&a  $&b  $&h  $&o  $&d  $&ia  $&id  $&vp  $&vn  $&r"
  * The slow triangle gives the static hysteresis. The function bench of the pixel
  * adds about 2 mV of ramp delay, so 4.5 to 9 mV here lands within 150 to 300 e-.
  if h lt 4.5 or h gt 9 or d gt 14 or r lt 1
    let ok = 0
  end
end
foreach c 0 8 15
  let rin = ripple_in_$c * 1000
  let rhit = ripple_hit_$c * 1000
  let pmin = vdacp_min_$c
  let nmax = vdacn_max_$c
  echo "code $c: ripple at OUT-VTHR $&rin mV pp, HIT peak $&rhit mV, DACP min $&pmin V, DACN max $&nmax V during the step"
end
let lsb_mv = lsb * 1000
let rise_ns = out_rise * 1e9
echo "lsb_mv = $&lsb_mv"
echo "out_rise_10_90_ns = $&rise_ns"
echo "bias pins: VBOTA $&vbota V, VBGAIN $&vbgain V, VBINV $&vbinv V"
if ok gt 0
  echo "disc bench: pass"
else
  echo "disc bench: FAIL"
end
.endc
.end

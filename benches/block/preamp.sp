preamp block bench
.param ileak=0 vdd=1.2 tempc=27 nke=1 vac=0 iac=0 acin=1
.param kb=1.380649e-23 qe=1.602177e-19 ctest=5f tq=1u
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include ../../build/preamp.spice
.options method=gear reltol=1e-4

* supplies, pixel current read after the split from the masters
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdda 1
vpixel vdda vdda_pixel 0
rground vss 0 1

* bias masters at the column foot
xmbpre vbpre_master vbpre_master vdda vdda sg13_lv_pmos w=4u l=2u ng=1
ibpre vbpre_master vss 5u
cbpre vbpre_master vdda 100p
rbpre vbpre_master vbpre 2k

xmcasp vcasp_master vcasp_master vdda vdda sg13_lv_pmos w=1u l=2u ng=1
icasp vcasp_master vss 5u
ccasp vcasp_master vdda 100p
rcasp vcasp_master vcasp 2k

xmcasn vcasn_master vcasn_master vss vss sg13_lv_nmos w=0.4u l=2u ng=1
icasn vdda vcasn_master 5u
ccasn vcasn_master vss 100p
rcasn vcasn_master vcasn 2k

xmkrum vbkrum_master vbkrum_master vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1
ikrum vbkrum_master vss 3n
ckrum vbkrum_master vdda 100p
rkrum vbkrum_master vbkrum 2k

vfbk_source vfbk_master vss 0.45
rfbk vfbk_master vfbk 2k

* sensor with leakage and its shot noise
* tempc must follow .temp. A resistor written with temper turns behavioural in ngspice and makes no noise.
csensor in vss 50f
ileak in vss {ileak}
vshot shot vss 0
rshot shot vss {2*kb*(tempc+273.15)/(qe*max(ileak,1e-18))}
fshot in vss vshot 1

* test pulse through an ideal 5 fF, pad and wiring
vtest pulse vss pwl(0 0 {tq} 0 {tq+1n} {-nke*1000*qe/ctest}) ac {acin}
rtest pulse inject 50
cinject inject in {ctest}
xcpad in vss cparasitic c=10f

* discriminator input stand-in
cdisc out vss 10f

* Tian probe between AMP and OUT, both sources zero outside the loop runs
vprobe amp out dc 0 ac {vac}
iprobe vss out dc 0 ac {iac}

xdut in amp out vfbk vbkrum vbpre vcasp vcasn vdda_pixel vss preamp

.control
set num_threads=1

foreach leak 0 1e-9
  alterparam ileak=$leak
  alterparam nke=1
  reset

  * operating point
  op
  let csa_ua = @n.xdut.x1.xm4.nsg13_lv_pmos[ids]*1e6
  let tail_na = @n.xdut.x2.xm1.nsg13_lv_pmos[ids]*1e9
  let diode_na = @n.xdut.x2.xm4_1.nsg13_lv_nmos[ids]*1e9
  let mirror_na = @n.xdut.x2.xm5_1.nsg13_lv_nmos[ids]*1e9
  let tail_headroom = v(vdda_pixel) - v(xdut.x2.tail)
  echo "ileak = $leak"
  print v(in) v(out) v(vbpre) v(vcasp) v(vcasn) v(vbkrum) v(vfbk)
  print v(xdut.x1.input_drain) v(xdut.x1.load_drain) v(xdut.x2.tail) v(xdut.x2.comp)
  print csa_ua tail_na diode_na mirror_na tail_headroom

  * gain at 1 ke-, rest values from the quiet span
  save v(in) v(out) i(vpixel)
  tran 0.2n 3u 0 2n
  meas tran in_rest avg v(in) from=0.5u to=0.95u
  meas tran out_rest avg v(out) from=0.5u to=0.95u
  meas tran pixel_ua avg i(vpixel) from=0.5u to=0.95u
  meas tran out_peak max v(out) from=1u to=3u
  let gain_mv_per_ke = (out_peak - out_rest)*1000
  let pixel_ua = pixel_ua*1e6
  print in_rest out_rest pixel_ua gain_mv_per_ke
  set gain_value = $&gain_mv_per_ke

  * ENC from output noise over the measured gain
  save all
  noise v(out) vtest dec 20 1k 10G
  setplot noise2
  let enc_e = onoise_total/($gain_value*1e-6)
  print onoise_total enc_e
  destroy all
end

* loop gain at 0 nA, voltage then current injection
alterparam ileak=0
alterparam acin=0
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1k 10G
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 10G
let tv = -ac1.v(amp)/ac1.v(out)
let ti = -ac2.i(vprobe)/(ac2.i(vprobe)+1)
let tloop = (tv*ti-1)/(tv+ti+2)
let loop_db = vdb(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac loop_dc find loop_db at=1e3
meas ac crossover when loop_db=0 cross=last
meas ac phase_at_crossover find loop_deg when loop_db=0 cross=last
let phase_margin_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
print loop_dc phase_margin_deg crossover_mhz
destroy all

* ToT over a charge sweep at 0 nA
alterparam acin=1
alterparam vac=0
alterparam iac=0
set previous_tot = -1e12
set min_step = 1e9
foreach q 1 3 10 30 100
  alterparam nke=$q
  reset
  save v(out)
  let tstop = 1e-6 + 0.15e-6*$q + 3e-6
  let tmax = tstop/4000
  tran 0.2n $&tstop 0 $&tmax
  meas tran base avg v(out) from=0.5u to=0.95u
  let thr = base + 0.022
  meas tran t_up when v(out)=$&thr rise=1
  meas tran t_down when v(out)=$&thr fall=1
  let tot_ns = (t_down - t_up)*1e9
  let step_ns = tot_ns - $previous_tot
  echo "nke = $q"
  print tot_ns step_ns
  if step_ns < $min_step
    set min_step = "$&step_ns"
  end
  set previous_tot = "$&tot_ns"
  destroy all
end
let tot_100ke_us = $previous_tot/1000
let min_step_ns = $min_step
print tot_100ke_us min_step_ns
.endc
.end

trim_dac block bench: code sweep of DACP and DACN currents

.param vdd=1.2 vddd=1.2 vdac=0.45 step=1u
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include ../../build/trim_dac.spice
.options method=gear reltol=1e-4

* supplies, sensed after the split from the masters
VSUPPLYA supply_a 0 {vdd}
RSUPPLYA supply_a vdda 1
VSENSEA vdda vdda_dut 0
VSUPPLYD supply_d 0 {vddd}
RSUPPLYD supply_d vddd 1
VSENSED vddd vddd_dut 0

* VBDAC master, four units' worth at 240 nA for Iu near 60 nA
IBIAS bias_master 0 240n
XMBIAS bias_master bias_master vdda vdda sg13_lv_pmos w=2u l=10u ng=4 m=1
CBIAS bias_master vdda 10p
RBIAS bias_master vbdac 2k

* VCASDAC master, long and narrow so the unit source keeps about 0.25 V
ICAS cascode_master 0 120n
XMCAS cascode_master cascode_master vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=1
CCAS cascode_master vdda 10p
RCAS cascode_master vcasdac 2k

* injection nodes held by sources
VDACP dacp 0 {vdac}
VDACN dacn 0 {vdac}

* code steps through 0 to 15, one step each
VTRIM0 trim_drive0 0 pulse(0 {vddd} {step}   1n 1n {step-1n}   {2*step})
VTRIM1 trim_drive1 0 pulse(0 {vddd} {2*step} 1n 1n {2*step-1n} {4*step})
VTRIM2 trim_drive2 0 pulse(0 {vddd} {4*step} 1n 1n {4*step-1n} {8*step})
VTRIM3 trim_drive3 0 pulse(0 {vddd} {8*step} 1n 1n {8*step-1n} {16*step})
RTRIM0 trim_drive0 trim0 1k
RTRIM1 trim_drive1 trim1 1k
RTRIM2 trim_drive2 trim2 1k
RTRIM3 trim_drive3 trim3 1k

XDUT trim0 trim1 trim2 trim3 dacp dacn vbdac vcasdac vdda_dut vddd_dut 0 0 trim_dac

.control
set num_threads=1
save i(vdacp) i(vdacn) i(vsensea) i(vsensed)
let step = 1u
let points = 200
let ip45 = vector(16)
let in45 = vector(16)
let sensitivity = 0
let glitch = vector(3)
let leak = 0

* injection node voltages, nominal first
foreach vnode 0.45 0.2 0.6
  alterparam vdac = $vnode
  reset
  tran 5n 16u 0 20n

  if $vnode = 0.45
    * carry from code 7 to 8
    let t1 = 8 * step
    let t2 = 8 * step + 200n
    meas tran glitch_high max i(vdacp) from=$&t1 to=$&t2
    meas tran glitch_low min i(vdacp) from=$&t1 to=$&t2
    meas tran glitch_integral integ i(vdacp) from=$&t1 to=$&t2
    let glitch[0] = glitch_high
    let glitch[1] = glitch_low
    let glitch[2] = glitch_integral
  end

  * per-code averages on a uniform grid
  linearize vdacp#branch vdacn#branch vsensea#branch vsensed#branch
  let ip = vector(16)
  let in = vector(16)
  let ia = vector(16)
  let id = vector(16)
  let code = 0
  while code < 16
    let first = (code + 0.5) * points
    let last = (code + 0.95) * points
    let ip[code] = mean(vdacp#branch[first,last])
    let in[code] = mean(vdacn#branch[first,last])
    let ia[code] = mean(vsensea#branch[first,last])
    let id[code] = mean(vsensed#branch[first,last])
    let code = code + 1
  end

  * current through the off switches
  if ip[0] > leak
    let leak = ip[0]
  end
  if in[15] > leak
    let leak = in[15]
  end

  if $vnode = 0.45
    let ip45 = ip
    let in45 = in
    let total = ip + in
    let lsb = (ip[15] - ip[0]) / 15
    let dnl = (ip[1,15] - ip[0,14]) / lsb - 1
    let inl = (ip - ip[0]) / lsb - vector(16)
    let code = 0
    while code < 16
      let value = ip[code] * 1e9
      echo "ip_code$&code = $&value"
      let value = in[code] * 1e9
      echo "in_code$&code = $&value"
      let code = code + 1
    end
    let lsb_na = lsb * 1e9
    let total_na = mean(total) * 1e9
    let total_variation_pct = (maximum(total) - minimum(total)) / mean(total) * 100
    let dnl_worst_lsb = maximum(abs(dnl))
    let inl_worst_lsb = maximum(abs(inl))
    let idda_ua = mean(ia) * 1e6
    let iddd_na = mean(id) * 1e9
    let glitch_peak_na = (glitch[0] - ip[8]) * 1e9
    let glitch_dip_na = (ip[8] - glitch[1]) * 1e9
    let glitch_charge_fc = (glitch[2] - ip[8] * 200n) * 1e15
    print lsb_na total_na total_variation_pct dnl_worst_lsb inl_worst_lsb idda_ua iddd_na
    print glitch_peak_na glitch_dip_na glitch_charge_fc
  else
    let change = abs(ip[1,15] - ip45[1,15]) / ip45[1,15]
    let worst = maximum(change)
    let change = abs(in[0,14] - in45[0,14]) / in45[0,14]
    if maximum(change) > worst
      let worst = maximum(change)
    end
    if worst > sensitivity
      let sensitivity = worst
    end
  end
end

let vdac_sensitivity_pct = sensitivity * 100
let off_leak_pa = leak * 1e12
print vdac_sensitivity_pct off_leak_pa
.endc
.end

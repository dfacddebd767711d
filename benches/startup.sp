* suwa-vref startup: core current after both ramps, a dip and a brown-out
* ----------------------------------------------------------------------
* startup.sp    Start-up time, static current, dip and brown-out restart
* ----------------------------------------------------------------------
* The supply rises at 1.8 V per ramp to the corner supply and stays there
* for 600 us. The start-up's filter hold ends within about 250 us of the
* ramp, and the bench prints when (hold_us), so the static current is read
* from 500 to 600 us, after the count. The supply then
* dips to 0.6 V in 10 us, stays there 50 us, so that the core is dead,
* and returns in 10 us. 250 us later it falls to 0 V in
* 10 us, stays there 200 us while the filter capacitor keeps its charge,
* and rises again at 1.8 V per ramp. fast_settle is held throughout.
* Times are counted from the moment the source passes 1.6 V, from the
* source's own parameters. The core current is leg A's current, read by
* an ammeter between the mirror and the stack; the mirror's own supply
* current would also carry the charging current of its wells during a
* slow ramp. The sign-off run sets the parameter ramp for each case.

.param ramp=10u
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 method=gear klu

* ---------------------------------------------------------------------
* Supply with dip and brown-out
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 {ramp*vdd/1.8} {vdd} {ramp*vdd/1.8+600u} {vdd}
+ {ramp*vdd/1.8+610u} 0.6 {ramp*vdd/1.8+660u} 0.6 {ramp*vdd/1.8+670u} {vdd}
+ {ramp*vdd/1.8+920u} {vdd} {ramp*vdd/1.8+930u} 0 {ramp*vdd/1.8+1130u} 0
+ {2*ramp*vdd/1.8+1130u} {vdd})
rsup  vs  vdd 10

* ---------------------------------------------------------------------
* Core from its leaves, with ammeters in leg A and the start-up supply
* ---------------------------------------------------------------------
visu   vdd vddsu 0
vila   la  a 0
xmirror vdd 0 gp vcas n1 la vptat vref_raw pbias lbuf lrep vdd fd a vref_mirror
xptat fd 0 a vptat n1 a a vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_ptat
xctat vref_raw vptat 0 vref_ctat
xlpf 0 vref_raw vref vdd pbias hold vptat vref_lpf
xstartup vddsu 0 gp vcas n1 a vref_raw hold vref_startup
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_core_vref_raw vref_raw 0 10f
cw_core_vptat    vptat    0 10f
cw_core_gp       gp       0 10f
cw_core_vcas     vcas     0 10f
cw_core_n1       n1       0 5f

* source parameters as node voltages for the control script
vpramp pramp 0 {ramp}
vpvdd  pvdd  0 {vdd}

.control
set num_threads=1
op
let t_top = v(pramp)*v(pvdd)/1.8
let t_end = 2*t_top+1430e-6
tran 0.2u $&t_end 0 1u

let ramp_s = v(pramp)[0]
let vdd_v = v(pvdd)[0]
let t_top = ramp_s*vdd_v/1.8
let v_cross = 1.6
if vdd_v < 1.6
  let v_cross = vdd_v
end
let i_core = i(vila)
let i_su = i(visu)
let n = length(time)

* cold start: within 10 % of the current 10 us before the dip
let t0 = ramp_s*v_cross/1.8
let k = 0
while time[k] < t_top+590e-6
  let k = k+1
end
let i_pre = i_core[k]
let outside = abs(i_core-i_pre)-0.1*i_pre
while k > 0
  if outside[k] > 0
    break
  end
  let k = k-1
end
let t_in = time[k+1]
let start_cold_us = (t_in-t0)*1e6
if start_cold_us < 0
  let start_cold_us = 0
end

* start-up current during its filter hold, and once the hold has
* released; core current
meas tran i_hold avg i_su from=$&t_top+50e-6 to=$&t_top+90e-6
meas tran i_static avg i_su from=$&t_top+500e-6 to=$&t_top+600e-6
let k = 0
let t_hold_off = 0
while time[k] < t_top+600e-6
  if v(hold)[k] > 0.5*vdd_v
    let t_hold_off = time[k]
  end
  let k = k+1
end
let hold_us = (t_hold_off-t_top)*1e6
echo "hold_us = $&hold_us"
let hold_na = i_hold*1e9
let static_na = i_static*1e9
let leg_a_na = i_pre*1e9
echo "hold_na = $&hold_na"
echo "static_na = $&static_na"
echo "leg_a_na = $&leg_a_na"

* dip: core current at the bottom, then restart to the current before
* the brown-out
meas tran i_dip avg i_core from=$&t_top+640e-6 to=$&t_top+660e-6
let dip_leg_a_na = i_dip*1e9
echo "dip_leg_a_na = $&dip_leg_a_na"
let t0_dip = t_top+660e-6+10e-6*(v_cross-0.6)/(vdd_v-0.6)
let k = 0
while time[k] < t_top+910e-6
  let k = k+1
end
let i_fin = i_core[k]
let outside = abs(i_core-i_fin)-0.1*i_fin
while k > 0
  if outside[k] > 0
    break
  end
  let k = k-1
end
let restart_us = (time[k+1]-t0_dip)*1e6
if restart_us < 0
  let restart_us = 0
end
echo "restart_us = $&restart_us"

* brown-out: within 10 % of the final current
let t0_brown = t_top+1130e-6+ramp_s*v_cross/1.8
let i_fin = i_core[n-1]
let outside = abs(i_core-i_fin)-0.1*i_fin
let k = n-1
while k > 0
  if outside[k] > 0
    break
  end
  let k = k-1
end
let t_in = time[k]
if k < n-1
  let t_in = time[k+1]
end
let start_brown_us = (t_in-t0_brown)*1e6
if start_brown_us < 0
  let start_brown_us = 0
end
let brown_leg_a_na = i_fin*1e9

* row figure: the worse of the cold start and the brown-out
let start_us = start_cold_us
if start_brown_us > start_us
  let start_us = start_brown_us
end
echo "start_cold_us = $&start_cold_us"
echo "start_brown_us = $&start_brown_us"
echo "brown_leg_a_na = $&brown_leg_a_na"
echo "start_us = $&start_us"
.endc
.end

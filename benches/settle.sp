* suwa-vref settle: power-up with fast-settle held, time to 1% of final
* ----------------------------------------------------------------------
* settle.sp    Power-up settling of VREF with fast_settle held
* ----------------------------------------------------------------------
* The supply rises at 1.8 V per ramp to the corner supply. The time
* origin is the moment the source passes 1.6 V, taken from the source's
* own parameters, because at slow_cold the pin behind 10 Ohm never quite
* reaches 1.6 V.
* The sign-off run sets the parameter ramp for each case.

.include spice/vref_core.sp
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 reltol=1e-4 method=gear klu

* ---------------------------------------------------------------------
* Supply with brown-out, core at code 16 with settle held
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 {ramp*vdd/1.8} {vdd} {ramp*vdd/1.8+400u} {vdd}
+ {ramp*vdd/1.8+410u} 0 {ramp*vdd/1.8+610u} 0 {2*ramp*vdd/1.8+610u} {vdd})
rsup  vs  vdd 10
xdut vdd 0 vref vref_raw vptat vdd vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source parameters as node voltages for the control script
vpramp pramp 0 {ramp}
vpvdd  pvdd  0 {vdd}

.control
set num_threads=1
op
let t_end = 2*v(pramp)*v(pvdd)/1.8+1010e-6
tran 0.2u $&t_end 0 1u
wrdata settle.txt v(vdd) v(vref)

* time origins
let ramp_s = v(pramp)[0]
let vdd_v = v(pvdd)[0]
let v_cross = 1.6
if vdd_v < 1.6
  let v_cross = vdd_v
end
let t_top = ramp_s*vdd_v/1.8
let t0 = ramp_s*v_cross/1.8
let t0_brown = t_top+610e-6+ramp_s*v_cross/1.8
let n = length(time)

* cold power-up: last time outside 1 % of the value before the brown-out
let k = 0
while time[k] < t_top+400e-6
  let k = k+1
end
let vpre = v(vref)[k]
let outside = abs(v(vref)-vpre) - 0.01*vpre
while k > 0
  if outside[k] > 0
    break
  end
  let k = k-1
end
let settle_cold_us = (time[k+1]-t0)*1e6
if settle_cold_us < 0
  let settle_cold_us = 0
end

* brown-out: last time outside 1 % of the final value
let vfin = v(vref)[n-1]
let outside = abs(v(vref)-vfin) - 0.01*vfin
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
let settle_brown_us = (t_in-t0_brown)*1e6
if settle_brown_us < 0
  let settle_brown_us = 0
end

* overshoot: VREF's largest excess over its final value once the supply
* has passed 1.6 V, power-up against the value before the brown-out
meas tran vmax_cold max v(vref) from=$&t0 to=$&t_top+400e-6
meas tran vmax_brown max v(vref) from=$&t0_brown
let over_cold_pct = (vmax_cold-vpre)/vpre*100
let over_brown_pct = (vmax_brown-vfin)/vfin*100
let overshoot_pct = over_cold_pct
if over_brown_pct > overshoot_pct
  let overshoot_pct = over_brown_pct
end
if overshoot_pct < 0
  let overshoot_pct = 0
end

* row figure: the worse of the two
let settle_us = settle_cold_us
if settle_brown_us > settle_us
  let settle_us = settle_brown_us
end
let final_mv = vfin*1000
echo "settle_cold_us = $&settle_cold_us"
echo "settle_brown_us = $&settle_brown_us"
echo "final_mv = $&final_mv"
echo "over_cold_pct = $&over_cold_pct"
echo "over_brown_pct = $&over_brown_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
.endc
.end

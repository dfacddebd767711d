* suwa-vref brownout: VREF settling with fast_settle low, cold and after a brown-out
* ----------------------------------------------------------------------
* brownout.sp    Settling of VREF without fast_settle
* ----------------------------------------------------------------------
* The supply rises at 1.8 V per ramp to the corner supply, pausing for
* the parameter pause at 1.0 V, and stays there for 400 us. It then
* falls to 0 V in 10 us, stays there 200 us while the filter capacitor
* keeps its charge, and rises again the same way.
* fast_settle stays low, so only the start-up's own hold switch can bring
* vref to vref_raw. Times are counted from the moment the source passes
* 1.6 V, from the source's own parameters. The sign-off run sets the
* parameters ramp and pause for each case.

.include spice/vref_core.sp
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 reltol=1e-4 method=gear klu
.param pause=0
.param tp={pause+1n}
.param t1={ramp/1.8}
.param ttop={ramp*vdd/1.8+tp}

* ---------------------------------------------------------------------
* Supply with brown-out, core at code 16 with fast_settle low
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 {t1} 1.0 {t1+tp} 1.0 {ttop} {vdd} {ttop+400u} {vdd}
+ {ttop+410u} 0 {ttop+610u} 0 {ttop+610u+t1} 1.0 {ttop+610u+t1+tp} 1.0
+ {2*ttop+610u} {vdd})
rsup  vs  vdd 10
rfs   0   settle 1k
xdut vdd 0 vref vref_raw vptat settle vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source parameters as node voltages for the control script
vpramp pramp 0 {ramp}
vpvdd  pvdd  0 {vdd}
vptp   ptp   0 {tp}

.control
set num_threads=1
op
let t_end = 2*(v(pramp)*v(pvdd)/1.8+v(ptp))+1010e-6

* the step cap follows the ramp, 1 us for 10 us ramps up to 5 us for 5 ms
let t_max = v(pramp)/1000
if t_max < 1e-6
  let t_max = 1e-6
end
if t_max > 5e-6
  let t_max = 5e-6
end
tran 0.2u $&t_end 0 $&t_max

* time origins
let ramp_s = v(pramp)[0]
let vdd_v = v(pvdd)[0]
let v_cross = 1.6
if vdd_v < 1.6
  let v_cross = vdd_v
end
let tp_s = v(ptp)[0]
let t_top = ramp_s*vdd_v/1.8+tp_s
let t0 = ramp_s*v_cross/1.8+tp_s
let t0_brown = t_top+610e-6+t0
let n = length(time)

* cold power-up: last time outside 1 % of vref_raw before the brown-out,
* the value that vref would reach through the pseudo-resistor
let k = 0
while time[k] < t_top+400e-6
  let k = k+1
end
let vpre = v(vref_raw)[k]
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

* brown-out: last time outside 1 % of the final vref_raw
let vfin = v(vref_raw)[n-1]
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
let k = 0
while time[k] < t_top+400e-6
  let k = k+1
end
let cold_mv = v(vref)[k]*1000
let final_mv = v(vref)[n-1]*1000
let raw_mv = vfin*1000
echo "settle_cold_us = $&settle_cold_us"
echo "settle_brown_us = $&settle_brown_us"
echo "cold_mv = $&cold_mv"
echo "final_mv = $&final_mv"
echo "raw_mv = $&raw_mv"
echo "over_cold_pct = $&over_cold_pct"
echo "over_brown_pct = $&over_brown_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
.endc
.end

* suwa-vref supply_step: VREF through fast supply steps after a power-up
* ----------------------------------------------------------------------
* supply_step.sp    Steps across the supply range in 1 us
* ----------------------------------------------------------------------
* The supply rises at 1.8 V per 10 us to the corner supply, with
* fast_settle low. At the parameter ts after the start it steps in 1 us
* to the end of the range farther from the corner supply, 500 us later
* to the other end, and 500 us after that back to the corner supply, so
* that every corner sees the whole range crossed in both directions or
* in one. VREF's largest move within 500 us of each step, against its
* value just before that step, is printed as a share of VREF. The
* sign-off run sets ts for each case, so that a step can fall inside the
* start-up's hold or long after it.

.include spice/vref_core.sp
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 reltol=1e-4 method=gear klu
.param ts=300u
.param vfar={vdd < 1.79 ? 1.98 : 1.6}
.param vnear={vdd < 1.79 ? 1.6 : 1.98}

* ---------------------------------------------------------------------
* Supply steps, core at code 16 with fast_settle low
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 {10u*vdd/1.8} {vdd} {ts} {vdd} {ts+1u} {vfar}
+ {ts+500u} {vfar} {ts+501u} {vnear} {ts+1000u} {vnear} {ts+1001u} {vdd})
rsup  vs  vdd 10
rfs   0   settle 1k
xdut vdd 0 vref vref_raw vptat settle vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source parameter as a node voltage for the control script
vpts pts 0 {ts}

.control
set num_threads=1
op
let t_end = v(pts)+1501e-6
tran 0.2u $&t_end 0 1u
let ts_s = v(pts)[0]

* each step against VREF just before it
let t1 = ts_s
let t2 = ts_s+500e-6
let t3 = ts_s+1000e-6
let t4 = ts_s+1500e-6
let p1 = t1-5e-6
let p2 = t2-5e-6
let p3 = t3-5e-6
meas tran v1 avg v(vref) from=$&p1 to=$&t1
meas tran max1 max v(vref) from=$&t1 to=$&t2
meas tran min1 min v(vref) from=$&t1 to=$&t2
meas tran v2 avg v(vref) from=$&p2 to=$&t2
meas tran max2 max v(vref) from=$&t2 to=$&t3
meas tran min2 min v(vref) from=$&t2 to=$&t3
meas tran v3 avg v(vref) from=$&p3 to=$&t3
meas tran max3 max v(vref) from=$&t3 to=$&t4
meas tran min3 min v(vref) from=$&t3 to=$&t4
meas tran hold_max max v(xdut.hold) from=$&t1 to=$&t4

let step1_pct = max(abs(max1-v1), abs(min1-v1))/v1*100
let step2_pct = max(abs(max2-v2), abs(min2-v2))/v2*100
let step3_pct = max(abs(max3-v3), abs(min3-v3))/v3*100
let step_pct = step1_pct
if step2_pct > step_pct
  let step_pct = step2_pct
end
if step3_pct > step_pct
  let step_pct = step3_pct
end
let vref_mv = v1*1000
echo "vref_mv = $&vref_mv"
echo "step1_pct = $&step1_pct"
echo "step2_pct = $&step2_pct"
echo "step3_pct = $&step3_pct"
echo "step_pct = $&step_pct"
.endc
.end

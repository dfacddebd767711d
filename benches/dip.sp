* suwa-vref dip: VREF through a supply dip while the core runs
* ----------------------------------------------------------------------
* dip.sp    Supply dips with fast_settle low
* ----------------------------------------------------------------------
* The supply rises at 1.8 V per 10 us to the corner supply, and the core
* runs with fast_settle low until the start-up's hold has long ended. At
* 600 us the supply falls in 1 us to the parameter depth, stays there for
* the parameter width and returns in 1 us. Times are counted from the
* moment the source passes 1.6 V (the corner supply if lower) on the way
* back, from the source's own parameters. VREF is held against its value
* just before the dip: settling is the last time it lies outside 1 % of
* that value, and the excess is its largest rise above it. The sign-off
* run sets depth and width for each case.

.include spice/vref_core.sp
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 reltol=1e-4 method=gear klu
.param depth=0.6 width=50u
.param tdip=600u

* ---------------------------------------------------------------------
* Supply with one dip, core at code 16 with fast_settle low
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 {10u*vdd/1.8} {vdd} {tdip} {vdd} {tdip+1u} {depth}
+ {tdip+1u+width} {depth} {tdip+2u+width} {vdd})
rsup  vs  vdd 10
rfs   0   settle 1k
xdut vdd 0 vref vref_raw vptat settle vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source parameters as node voltages for the control script
vpvdd   pvdd   0 {vdd}
vpdepth pdepth 0 {depth}
vpwidth pwidth 0 {width}
vptdip  ptdip  0 {tdip}

.control
set num_threads=1
op
let t_end = v(ptdip)+v(pwidth)+402e-6
tran 0.2u $&t_end 0 1u

* time origin on the way back
let vdd_v = v(pvdd)[0]
let depth_v = v(pdepth)[0]
let t_dip = v(ptdip)[0]
let t_back = t_dip+1e-6+v(pwidth)[0]
let v_cross = 1.6
if vdd_v < 1.6
  let v_cross = vdd_v
end
let t0 = t_back+1e-6*(v_cross-depth_v)/(vdd_v-depth_v)
let n = length(time)

* VREF before the dip
let t_pre = t_dip-10e-6
meas tran vpre avg v(vref) from=$&t_pre to=$&t_dip

* settling: last time outside 1 % of the value before the dip
let outside = abs(v(vref)-vpre) - 0.01*vpre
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
let settle_us = (t_in-t0)*1e6
if settle_us < 0
  let settle_us = 0
end

* excess after the supply is back
meas tran vmax max v(vref) from=$&t0
let excess_pct = (vmax-vpre)/vpre*100
if excess_pct < 0
  let excess_pct = 0
end
let vpre_mv = vpre*1000
let end_mv = v(vref)[n-1]*1000
echo "vpre_mv = $&vpre_mv"
echo "end_mv = $&end_mv"
echo "excess_pct = $&excess_pct"
echo "settle_us = $&settle_us"
.endc
.end

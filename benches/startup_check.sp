* suwa-vref startup_check: start-up current and supply check once running
* ----------------------------------------------------------------------
* startup_check.sp    Start-up current after the count, check latched
* ----------------------------------------------------------------------
* The supply rises at 1.8 V per ramp to the corner supply and stays there.
* The start-up's own supply pin is read from 1.3 to 1.5 ms after the
* ramp, long after the hold's count has ended, and the supply check's
* state is read at the same time: latched = 1 when s is above and sb
* below half the supply. A check that never latches keeps the hold open
* and xoks's current flowing through xok2.

.param ramp=10u
.option gmin=1e-15 method=gear klu

* ---------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 {ramp*vdd/1.8} {vdd})
rsup  vs  vdd 10

* ---------------------------------------------------------------------
* Core from its leaves at code 16, ammeter on the start-up supply
* ---------------------------------------------------------------------
visu   vdd vddsu 0
xmirror vdd 0 gp vcas n1 a vptat vref_raw pbias lbuf lrep vdd fd a vref_mirror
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
let t_end = t_top+1500e-6
tran 0.2u $&t_end 0 2u

let vdd_v = v(pvdd)[0]
let t_top = v(pramp)[0]*vdd_v/1.8

* start-up current after the count
meas tran i_static avg i(visu) from=$&t_top+1300e-6 to=$&t_top+1500e-6
let static_na = i_static*1e9
echo "static_na = $&static_na"

* supply check's state at the end of the read
let n = length(time)
let s_v = v(xstartup.s)[n-1]
let sb_v = v(xstartup.sb)[n-1]
let latched = 0
if s_v > 0.5*vdd_v
  if sb_v < 0.5*vdd_v
    let latched = 1
  end
end
echo "s_v = $&s_v"
echo "sb_v = $&sb_v"
echo "latched = $&latched"

* when the supply check passed and when the hold ended
let t_pass = 0
let t_hold_off = 0
let k = 0
while k < n
  if t_pass = 0
    if time[k] > t_top
      if v(xstartup.sb)[k] < 0.5*vdd_v
        let t_pass = time[k]
      end
    end
  end
  if v(hold)[k] > 0.5*vdd_v
    let t_hold_off = time[k]
  end
  let k = k+1
end
let pass_us = (t_pass-t_top)*1e6
let hold_us = (t_hold_off-t_top)*1e6
if t_pass = 0
  let pass_us = -1
end
echo "pass_us = $&pass_us"
echo "hold_us = $&hold_us"
.endc
.end

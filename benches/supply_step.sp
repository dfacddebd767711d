* suwa-vref supply_step: VREF after a fast supply step while running
* ----------------------------------------------------------------------
* supply_step.sp    Supply steps from 1.6 to 1.98 V and back in 1 us
* ----------------------------------------------------------------------
* The core starts settled at 1.6 V with fast_settle low. At 100 us the
* supply rises to 1.98 V in 1 us, and at 1.1 ms it falls back in 1 us.
* VREF's largest move within 1 ms of each step, against its value just
* before that step, is printed as a share of VREF. The step spans the
* whole supply range whatever the corner supply, so the limit is the
* line limit over that range.

.include spice/vref_core.sp
.option gmin=1e-15 reltol=1e-4

* ---------------------------------------------------------------------
* Supply steps, core at code 16 with fast_settle low
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 1.6 100u 1.6 101u 1.98 1100u 1.98 1101u 1.6)
rsup  vs  vdd 10
rfs   0   settle 1k
xdut vdd 0 vref vref_raw vptat settle vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 0.1u 2.1m 0 1u

* move within 1 ms of each step
meas tran v_low avg v(vref) from=90u to=100u
meas tran up_max max v(vref) from=100u to=1100u
meas tran up_min min v(vref) from=100u to=1100u
meas tran v_high avg v(vref) from=1090u to=1100u
meas tran down_max max v(vref) from=1100u to=2100u
meas tran down_min min v(vref) from=1100u to=2100u
meas tran hold_max max v(xdut.hold) from=100u to=2100u

let up_pct = max(abs(up_max-v_low), abs(up_min-v_low))/v_low*100
let down_pct = max(abs(down_max-v_high), abs(down_min-v_high))/v_high*100
let step_pct = up_pct
if down_pct > step_pct
  let step_pct = down_pct
end
let vref_mv = v_low*1000
echo "vref_mv = $&vref_mv"
echo "up_pct = $&up_pct"
echo "down_pct = $&down_pct"
echo "hold_max = $&hold_max"
echo "step_pct = $&step_pct"
.endc
.end

* suwa-vref loop: stability of the PTAT follower loop at codes 0 and 31
* ----------------------------------------------------------------------
* loop.sp    Follower loop gain with the loop broken at the follower gate
* ----------------------------------------------------------------------
* The loop runs from node a through the follower to the common gate g
* and back through the upper stack device. It is broken at the follower
* gate af, a high-impedance gate, by a large inductor that keeps the DC
* path and a large capacitor that carries the test signal.

* noopiter: from zero, the direct Newton attempt never converged on this
* circuit before gmin stepping; skipping it saves about a fifth of
* each operating point (design notes, note 33)
.option gmin=1e-15 noopiter
vsup  vs  0 {vdd}
rsup  vs  vdd 10

* ---------------------------------------------------------------------
* Core at code 0
* ---------------------------------------------------------------------
xm0  vdd 0 gp0 vcas0 n10 a0 vptat0 vraw0 pbias0 lbuf0 lrep0 vdd fd0 a0 vref_mirror
xp0  fd0 0 a0 vptat0 n10 af0 a0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_ptat
xc0  vraw0 vptat0 0 vref_ctat
xf0  0 vraw0 vref0 0 pbias0 hold0 vptat0 vref_lpf
xs0  vdd 0 gp0 vcas0 n10 a0 vraw0 hold0 vref_startup
lb0  a0 af0 1e9
cb0  af0 test0 1
vt0  test0 0 dc 0 ac 1

* ---------------------------------------------------------------------
* Core at code 31
* ---------------------------------------------------------------------
xm31 vdd 0 gp31 vcas31 n131 a31 vptat31 vraw31 pbias31 lbuf31 lrep31 vdd fd31 a31 vref_mirror
xp31 fd31 0 a31 vptat31 n131 af31 a31
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref_ptat
xc31 vraw31 vptat31 0 vref_ctat
xf31 0 vraw31 vref31 0 pbias31 hold31 vptat31 vref_lpf
xs31 vdd 0 gp31 vcas31 n131 a31 vraw31 hold31 vref_startup
lb31 a31 af31 1e9
cb31 af31 test31 1
vt31 test31 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 1 1g

* loop gain -v(a)/v(af); phase margin where its magnitude crosses 1
let lg0  = -v(a0)/v(af0)
let lg31 = -v(a31)/v(af31)
let mag0  = db(lg0)
let mag31 = db(lg31)
let ph0  = 180/pi*cph(lg0)
let ph31 = 180/pi*cph(lg31)
meas ac dc_gain0_db  find mag0  at=1
meas ac dc_gain31_db find mag31 at=1
meas ac f_unity0_hz  when mag0=0 fall=last
meas ac f_unity31_hz when mag31=0 fall=last
meas ac ph_unity0  find ph0  at=f_unity0_hz
meas ac ph_unity31 find ph31 at=f_unity31_hz
let pm0  = 180+ph_unity0
let pm31 = 180+ph_unity31
let phase_margin_deg = min(pm0, pm31)
echo "pm0_deg = $&pm0"
echo "pm31_deg = $&pm31"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

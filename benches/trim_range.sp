* suwa-vref trim_range: VREF at all 32 trim codes
* ----------------------------------------------------------------------
* trim_range.sp    Trim span and steps of the core
* ----------------------------------------------------------------------
* The core in normal mode (settle low, test_mode_n high), its
* thermometer lines at the rails as the decoder drives them. The
* decoder's own lines at every code are the decoder bench's; with the
* test logic on transistors in this deck, each operating point took
* about three times as long (design notes, note 37).

.include spice/vref_core.sp
* noopiter: from zero, the direct Newton attempt never converged on this
* circuit before gmin stepping; skipping it saves about a fifth of
* each operating point (design notes, note 33)
.option gmin=1e-15 noopiter

* ---------------------------------------------------------------------
* Supply, pins and circuit
* ---------------------------------------------------------------------
vsup  vs  0 {vdd}
rsup  vs  vdd 10
* The code is one source, vc; thermometer line k is high above code k.
* The control loop sets vc with alter and takes an operating point at
* each code, with no reset.
vc    nc  0 16
bth0 therm0 0 v = v(nc) > 0.5 ? {vdd} : 0
bth1 therm1 0 v = v(nc) > 1.5 ? {vdd} : 0
bth2 therm2 0 v = v(nc) > 2.5 ? {vdd} : 0
bth3 therm3 0 v = v(nc) > 3.5 ? {vdd} : 0
bth4 therm4 0 v = v(nc) > 4.5 ? {vdd} : 0
bth5 therm5 0 v = v(nc) > 5.5 ? {vdd} : 0
bth6 therm6 0 v = v(nc) > 6.5 ? {vdd} : 0
bth7 therm7 0 v = v(nc) > 7.5 ? {vdd} : 0
bth8 therm8 0 v = v(nc) > 8.5 ? {vdd} : 0
bth9 therm9 0 v = v(nc) > 9.5 ? {vdd} : 0
bth10 therm10 0 v = v(nc) > 10.5 ? {vdd} : 0
bth11 therm11 0 v = v(nc) > 11.5 ? {vdd} : 0
bth12 therm12 0 v = v(nc) > 12.5 ? {vdd} : 0
bth13 therm13 0 v = v(nc) > 13.5 ? {vdd} : 0
bth14 therm14 0 v = v(nc) > 14.5 ? {vdd} : 0
bth15 therm15 0 v = v(nc) > 15.5 ? {vdd} : 0
bth16 therm16 0 v = v(nc) > 16.5 ? {vdd} : 0
bth17 therm17 0 v = v(nc) > 17.5 ? {vdd} : 0
bth18 therm18 0 v = v(nc) > 18.5 ? {vdd} : 0
bth19 therm19 0 v = v(nc) > 19.5 ? {vdd} : 0
bth20 therm20 0 v = v(nc) > 20.5 ? {vdd} : 0
bth21 therm21 0 v = v(nc) > 21.5 ? {vdd} : 0
bth22 therm22 0 v = v(nc) > 22.5 ? {vdd} : 0
bth23 therm23 0 v = v(nc) > 23.5 ? {vdd} : 0
bth24 therm24 0 v = v(nc) > 24.5 ? {vdd} : 0
bth25 therm25 0 v = v(nc) > 25.5 ? {vdd} : 0
bth26 therm26 0 v = v(nc) > 26.5 ? {vdd} : 0
bth27 therm27 0 v = v(nc) > 27.5 ? {vdd} : 0
bth28 therm28 0 v = v(nc) > 28.5 ? {vdd} : 0
bth29 therm29 0 v = v(nc) > 29.5 ? {vdd} : 0
bth30 therm30 0 v = v(nc) > 30.5 ? {vdd} : 0
vset  settle      0 0
vtmn  test_mode_n 0 {vdd}
xcore vdd 0 vref vref_raw vptat settle test_mode_n lbuf lrep therm0 therm1
+ therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
clbuf lbuf 0 5f
clrep lrep 0 5f

.control
set num_threads=1
let vcode = vector(32)
let c = 0
while c < 32
  alter vc dc = c
  op
  let vcode[c] = v(vref)
  let vc_c = v(vref)
  echo "trim_point $&c $&vc_c"
  let c = c + 1
end

* spans against code 16, steps as a share of VREF at code 16
let v16 = vcode[16]
let span_low_pct = (vcode[0]/v16-1)*100
let span_high_pct = (vcode[31]/v16-1)*100
let steps = (vcode[1,31]-vcode[0,30])/v16*100
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let vref16_mv = v16*1000
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "vref16_mv = $&vref16_mv"
.endc
.end

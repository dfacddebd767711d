* suwa-vref trim_range: VREF at all 32 trim codes through the decoder
* ----------------------------------------------------------------------
* trim_range.sp    Trim span and steps, core with the trim decoder
* ----------------------------------------------------------------------
* The trim pins come through 1 kOhm from static sources, the test logic
* is held in reset, and fast_settle is low.

.include spice/vref_core.sp
* noopiter: from zero, the direct Newton attempt never converged on this
* circuit before gmin stepping; skipping it saves about a fifth of
* each operating point (design notes, note 33)
.option gmin=1e-15 noopiter
.param code=16

* ---------------------------------------------------------------------
* Supply, pins and circuit
* ---------------------------------------------------------------------
vsup  vs  0 {vdd}
rsup  vs  vdd 10
vt0   t0s 0 {vdd*(code-2*floor(code/2))}
vt1   t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2   t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3   t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4   t4s 0 {vdd*floor(code/16)}
rt0   t0s trim0 1k
rt1   t1s trim1 1k
rt2   t2s trim2 1k
rt3   t3s trim3 1k
rt4   t4s trim4 1k
rrst  rst_n 0 1k
rclk  test_clk 0 1k
rdat  test_data 0 1k
rfs   fast_settle 0 1k
xcore vdd 0 vref vref_raw vptat settle test_mode_n lbuf lrep therm0 therm1
+ therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 vref_core
xlogic vdd 0 rst_n test_clk test_data fast_settle trim0 trim1 trim2 trim3 trim4
+ test_mode test_mode_n sel_raw sel_ptat sel_ctat settle settle_n therm0
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 vref_logic
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
clbuf lbuf 0 5f
clrep lrep 0 5f

.control
set num_threads=1
let vcode = vector(32)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  op
  let vcode[$c] = v(vref)
  echo "trim_point $c $&v(vref)"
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

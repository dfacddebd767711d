* suwa-vref idd: normal-mode supply current of the whole macro
* ----------------------------------------------------------------------
* idd.sp    Supply current with the logic and the powered-down buffer
* ----------------------------------------------------------------------
* Power-up with fast_settle held, reset released, then fast_settle
* released; the current is averaged once everything is quiet. Trim code
* 16, test_clk and test_data held low.

.include spice/vref_core.sp
.include spice/vref_top.sp
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 method=gear klu

* ---------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 10u {vdd})
rsup  vs  vdd 10
vrst  rsts 0 pwl(0 0 20u 0 20.005u {vdd})
vfs   fss  0 pwl(0 0 10u {vdd} 200u {vdd} 200.005u 0)
vt4   t4s  0 pwl(0 0 10u {vdd})
rrst  rsts rst_n 1k
rfs   fss  fast_settle 1k
rt4   t4s  trim4 1k
rt3   trim3 0 1k
rt2   trim2 0 1k
rt1   trim1 0 1k
rt0   trim0 0 1k
rclk  test_clk 0 1k
rdat  test_data 0 1k
xdut  vdd 0 vref trim4 trim3 trim2 trim1 trim0 fast_settle rst_n test_clk
+ test_data test_out vref_top
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ctest test_out 0 10p

.control
set num_threads=1
tran 0.5u 500u 0 2u
meas tran i_avg avg i(vsup) from=400u to=500u
let idd_na = -i_avg*1e9
let vref_mv = v(vref)[length(v(vref))-1]*1000
echo "idd_na = $&idd_na"
echo "vref_mv_end = $&vref_mv"
.endc
.end

* suwa-vref system: whole macro with the test logic on transistors
* ----------------------------------------------------------------------
* system.sp    Power-up, test entry, three readings, exit, wrong key
* ----------------------------------------------------------------------
* Sequence (test_clk 1 MHz, data set half a period before each rising
* edge, both through 1 kOhm with 1 ns edges):
*   0 to 10 us        supply ramp, fast_settle held, reset until 20 us
*   250 us            fast_settle released
*   300 to 316 us     key 16'hC6A5, most significant bit first
*   580 to 584 us     command 0001: select vptat
*   840 to 844 us     command 0010: select the CTAT replica
*   1100 to 1104 us   command 1000: leave test mode
*   1350 to 1366 us   wrong key 16'h1234
* Each reading is held against the core's own node. errors counts every
* failed expectation. The deck integrates with gear at reltol 3e-4: under
* the trapezoidal rule at the default tolerance the kit flip-flops toggled
* on both clock edges, an artefact of the step control, and gear at the
* default tolerance missed the key at fast_hot.

.include spice/vref_core.sp
.include spice/vref_top.sp
* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 method=gear reltol=3e-4 klu

* ---------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------
vsup  vs  0 pwl(0 0 10u {vdd})
rsup  vs  vdd 10
vrst  rsts 0 pwl(0 0 20u 0 20.001u {vdd})
vfs   fss  0 pwl(0 0 10u {vdd} 250u {vdd} 250.001u 0)
vt4   t4s  0 pwl(0 0 10u {vdd})
vclk  clks 0 pwl(0.000u 0 300.500u 0 300.501u {vdd} 301.000u {vdd}
+ 301.001u 0 301.500u 0 301.501u {vdd} 302.000u {vdd} 302.001u 0 302.500u 0
+ 302.501u {vdd} 303.000u {vdd} 303.001u 0 303.500u 0 303.501u {vdd}
+ 304.000u {vdd} 304.001u 0 304.500u 0 304.501u {vdd} 305.000u {vdd}
+ 305.001u 0 305.500u 0 305.501u {vdd} 306.000u {vdd} 306.001u 0 306.500u 0
+ 306.501u {vdd} 307.000u {vdd} 307.001u 0 307.500u 0 307.501u {vdd}
+ 308.000u {vdd} 308.001u 0 308.500u 0 308.501u {vdd} 309.000u {vdd}
+ 309.001u 0 309.500u 0 309.501u {vdd} 310.000u {vdd} 310.001u 0 310.500u 0
+ 310.501u {vdd} 311.000u {vdd} 311.001u 0 311.500u 0 311.501u {vdd}
+ 312.000u {vdd} 312.001u 0 312.500u 0 312.501u {vdd} 313.000u {vdd}
+ 313.001u 0 313.500u 0 313.501u {vdd} 314.000u {vdd} 314.001u 0 314.500u 0
+ 314.501u {vdd} 315.000u {vdd} 315.001u 0 315.500u 0 315.501u {vdd}
+ 316.000u {vdd} 316.001u 0 580.500u 0 580.501u {vdd} 581.000u {vdd}
+ 581.001u 0 581.500u 0 581.501u {vdd} 582.000u {vdd} 582.001u 0 582.500u 0
+ 582.501u {vdd} 583.000u {vdd} 583.001u 0 583.500u 0 583.501u {vdd}
+ 584.000u {vdd} 584.001u 0 840.500u 0 840.501u {vdd} 841.000u {vdd}
+ 841.001u 0 841.500u 0 841.501u {vdd} 842.000u {vdd} 842.001u 0 842.500u 0
+ 842.501u {vdd} 843.000u {vdd} 843.001u 0 843.500u 0 843.501u {vdd}
+ 844.000u {vdd} 844.001u 0 1100.500u 0 1100.501u {vdd} 1101.000u {vdd}
+ 1101.001u 0 1101.500u 0 1101.501u {vdd} 1102.000u {vdd} 1102.001u 0
+ 1102.500u 0 1102.501u {vdd} 1103.000u {vdd} 1103.001u 0 1103.500u 0
+ 1103.501u {vdd} 1104.000u {vdd} 1104.001u 0 1350.500u 0 1350.501u {vdd}
+ 1351.000u {vdd} 1351.001u 0 1351.500u 0 1351.501u {vdd} 1352.000u {vdd}
+ 1352.001u 0 1352.500u 0 1352.501u {vdd} 1353.000u {vdd} 1353.001u 0
+ 1353.500u 0 1353.501u {vdd} 1354.000u {vdd} 1354.001u 0 1354.500u 0
+ 1354.501u {vdd} 1355.000u {vdd} 1355.001u 0 1355.500u 0 1355.501u {vdd}
+ 1356.000u {vdd} 1356.001u 0 1356.500u 0 1356.501u {vdd} 1357.000u {vdd}
+ 1357.001u 0 1357.500u 0 1357.501u {vdd} 1358.000u {vdd} 1358.001u 0
+ 1358.500u 0 1358.501u {vdd} 1359.000u {vdd} 1359.001u 0 1359.500u 0
+ 1359.501u {vdd} 1360.000u {vdd} 1360.001u 0 1360.500u 0 1360.501u {vdd}
+ 1361.000u {vdd} 1361.001u 0 1361.500u 0 1361.501u {vdd} 1362.000u {vdd}
+ 1362.001u 0 1362.500u 0 1362.501u {vdd} 1363.000u {vdd} 1363.001u 0
+ 1363.500u 0 1363.501u {vdd} 1364.000u {vdd} 1364.001u 0 1364.500u 0
+ 1364.501u {vdd} 1365.000u {vdd} 1365.001u 0 1365.500u 0 1365.501u {vdd}
+ 1366.000u {vdd} 1366.001u 0)
vdat  dats 0 pwl(0.000u 0 300.000u 0 300.001u {vdd} 302.000u {vdd}
+ 302.001u 0 305.000u 0 305.001u {vdd} 307.000u {vdd} 307.001u 0 308.000u 0
+ 308.001u {vdd} 309.000u {vdd} 309.001u 0 310.000u 0 310.001u {vdd}
+ 311.000u {vdd} 311.001u 0 313.000u 0 313.001u {vdd} 314.000u {vdd}
+ 314.001u 0 315.000u 0 315.001u {vdd} 316.250u {vdd} 316.251u 0 583.000u 0
+ 583.001u {vdd} 584.250u {vdd} 584.251u 0 842.000u 0 842.001u {vdd}
+ 843.000u {vdd} 843.001u 0 1100.000u 0 1100.001u {vdd} 1101.000u {vdd}
+ 1101.001u 0 1353.000u 0 1353.001u {vdd} 1354.000u {vdd} 1354.001u 0
+ 1356.000u 0 1356.001u {vdd} 1357.000u {vdd} 1357.001u 0 1360.000u 0
+ 1360.001u {vdd} 1362.000u {vdd} 1362.001u 0 1363.000u 0 1363.001u {vdd}
+ 1364.000u {vdd} 1364.001u 0)
rrst  rsts rst_n 1k
rfs   fss  fast_settle 1k
rt4   t4s  trim4 1k
rt3   trim3 0 1k
rt2   trim2 0 1k
rt1   trim1 0 1k
rt0   trim0 0 1k
rclk  clks test_clk 1k
rdat  dats test_data 1k
xdut  vdd 0 vref trim4 trim3 trim2 trim1 trim0 fast_settle rst_n test_clk
+ test_data test_out vref_top
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ctest test_out 0 10p
vpvdd pvdd 0 {vdd}

.control
set num_threads=1
tran 0.5u 1450u 0 2u
let vdd_v = v(pvdd)[0]
meas tran vref_240 find v(vref) at=240u
meas tran raw_240 find v(xdut.vref_raw) at=240u
meas tran vref_295 find v(vref) at=295u
meas tran raw_295 find v(xdut.vref_raw) at=295u
meas tran tm_560 find v(xdut.test_mode) at=560u
meas tran out_570 find v(test_out) at=570u
meas tran raw_570 find v(xdut.vref_raw) at=570u
meas tran out_830 find v(test_out) at=830u
meas tran ptat_830 find v(xdut.vptat) at=830u
meas tran out_1090 find v(test_out) at=1090u
meas tran rep_1090 find v(xdut.lrep) at=1090u
meas tran tm_1340 find v(xdut.test_mode) at=1340u
meas tran out_1340 find v(test_out) at=1340u
meas tran raw_1340 find v(xdut.vref_raw) at=1340u
meas tran tm_1440 find v(xdut.test_mode) at=1440u
meas tran out_1440 find v(test_out) at=1440u
meas tran vref_1440 find v(vref) at=1440u
let errors = 0
* vref follows vref_raw with fast_settle held
let settle_held_mv = abs(vref_240-raw_240)*1000
echo "settle_held_mv = $&settle_held_mv"
if settle_held_mv < 1
else
  let errors = errors+1
end
* release of fast_settle
let release_mv = abs(vref_295-vref_240)*1000
echo "release_mv = $&release_mv"
if release_mv < 0.5
else
  let errors = errors+1
end
* the right key enters test mode
let entry_mode = tm_560/vdd_v
echo "entry_mode = $&entry_mode"
if entry_mode > 0.9
else
  let errors = errors+1
end
* buffered vref_raw
let read_raw_mv = abs(out_570-raw_570)*1000
echo "read_raw_mv = $&read_raw_mv"
if read_raw_mv < 3
else
  let errors = errors+1
end
* buffered vptat
let read_ptat_mv = abs(out_830-ptat_830)*1000
echo "read_ptat_mv = $&read_ptat_mv"
if read_ptat_mv < 3
else
  let errors = errors+1
end
* buffered CTAT replica
let read_ctat_mv = abs(out_1090-rep_1090)*1000
echo "read_ctat_mv = $&read_ctat_mv"
if read_ctat_mv < 3
else
  let errors = errors+1
end
* exit command leaves test mode
let exit_mode = tm_1340/vdd_v
echo "exit_mode = $&exit_mode"
if exit_mode < 0.1
else
  let errors = errors+1
end
* test_out pulled low after exit
let exit_out_mv = out_1340*1000
echo "exit_out_mv = $&exit_out_mv"
if exit_out_mv < 50
else
  let errors = errors+1
end
* vref_raw move at test entry
let entry_move_pct = abs(raw_570-raw_295)/raw_295*100
echo "entry_move_pct = $&entry_move_pct"
if entry_move_pct < 0.1
else
  let errors = errors+1
end
* vref_raw move at test exit
let exit_move_pct = abs(raw_1340-raw_570)/raw_570*100
echo "exit_move_pct = $&exit_move_pct"
if exit_move_pct < 0.1
else
  let errors = errors+1
end
* a wrong key does not enter
let wrong_key_mode = tm_1440/vdd_v
echo "wrong_key_mode = $&wrong_key_mode"
if wrong_key_mode < 0.1
else
  let errors = errors+1
end
* test_out stays low after a wrong key
let wrong_key_out_mv = out_1440*1000
echo "wrong_key_out_mv = $&wrong_key_out_mv"
if wrong_key_out_mv < 50
else
  let errors = errors+1
end
* vref back in normal mode
let normal_vref_mv = abs(vref_1440-vref_295)*1000
echo "normal_vref_mv = $&normal_vref_mv"
if normal_vref_mv < 1
else
  let errors = errors+1
end
echo "errors = $&errors"
.endc
.end

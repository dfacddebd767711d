* suwa-vref mux: off-state leakage of the test mux in normal mode
* ----------------------------------------------------------------------
* mux.sp    Current that the idle mux draws from the core's nodes
* ----------------------------------------------------------------------
* Normal mode: test_mode_n high, every select low, so the pass gates are
* off and the pull-down holds out at vss. vref_raw and vptat sit at
* their working levels through current meters, and irep, whose replica
* leg is switched off in the core in normal mode, floats. The figure is
* the larger of the two meter currents, in pA.

.option gmin=1e-15 noopiter

vraw    raw_src   0 0.80
vptat   ptat_src  0 0.16
vrawm   raw_src   vref_raw 0
vptatm  ptat_src  vptat    0
vsel    sel_src   0 0
vtmn    tmn_src   0 {vdd}
rselr   sel_src   sel_raw     1k
rselp   sel_src   sel_ptat    1k
rselc   sel_src   sel_ctat    1k
rtmn    tmn_src   test_mode_n 1k
xmux    0 vref_raw vptat irep sel_raw sel_ptat sel_ctat test_mode_n out vref_mux
* the buffer's input pair gate
cgate   out 0 0.5p

.control
set num_threads=1
op
let raw_pa = abs(i(vrawm))*1e12
let ptat_pa = abs(i(vptatm))*1e12
let leak_pa = max(raw_pa, ptat_pa)
echo "raw_leak_pa = $&raw_pa"
echo "ptat_leak_pa = $&ptat_pa"
echo "leak_pa = $&leak_pa"
.endc
.end

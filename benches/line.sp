* suwa-vref line: DC line sensitivity at code 16 and compensation slopes
* ----------------------------------------------------------------------
* line.sp    Line sensitivity, VREF and PTAT/CTAT slopes
* ----------------------------------------------------------------------
.include spice/vref_core.sp
* noopiter: from zero, the direct Newton attempt never converged on this
* circuit before gmin stepping; skipping it saves about a fifth of
* each operating point (design notes, note 33)
.option gmin=1e-15 noopiter

* ---------------------------------------------------------------------
* Supply and core at code 16, normal mode
* ---------------------------------------------------------------------
vsup  vs  0 {vdd}
rsup  vs  vdd 10
xdut vdd 0 vref vref_raw vptat 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* operating point at the corner supply
op
set v_nom = $&v(vref)
let vref_mv = v(vref)*1000
echo "vref_mv = $&vref_mv"

* gmin check on the filtered node
option gmin=1e-16
op
let gmin_shift_uv = (v(vref)-$v_nom)*1e6
echo "gmin_shift_uv = $&gmin_shift_uv"
option gmin=1e-15

* supply ends only: each point of the extracted core takes seconds
dc vsup 1.6 1.98 0.38
meas dc v_lo find v(vref) at=1.6
meas dc v_hi find v(vref) at=1.98
let line_pct_per_v = abs(v_hi-v_lo)/0.38/$v_nom*100
echo "line_pct_per_v = $&line_pct_per_v"

* temperature sweep: compensation slopes
* K is the stack's design ratio at code 16: 91/12 in size, 11.5/1 in
* current (legs A, B, C and half-unit P against leg A).
set k_stack = 87.2
dc temp 0 70 35
let vgs_ctat = v(vref_raw)-v(vptat)
let vptat_slope_uv_per_k = (v(vptat)[2]-v(vptat)[0])/70*1e6
let ctat_slope_uv_per_k = (vgs_ctat[2]-vgs_ctat[0])/70*1e6
let ut_mid = 8.617333e-5*(35+273.15)
let n_eff = v(vptat)[1]/(ut_mid*ln($k_stack))
echo "vptat_slope_uv_per_k = $&vptat_slope_uv_per_k"
echo "ctat_slope_uv_per_k = $&ctat_slope_uv_per_k"
echo "n_eff = $&n_eff"
.endc
.end

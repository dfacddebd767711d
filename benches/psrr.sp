* suwa-vref psrr: supply rejection at the filtered output from .ac
* ----------------------------------------------------------------------
* psrr.sp    Supply rejection at codes 0, 16 and 31, and filter pole
* ----------------------------------------------------------------------
* Three cores share one supply, one at each of codes 0, 16 and 31, so
* one .ac run gives the least rejection over the trim range.

.include spice/vref_core.sp
* noopiter: from zero, the direct Newton attempt never converged on this
* circuit before gmin stepping; skipping it saves about a fifth of
* each operating point (design notes, note 33)
.option gmin=1e-15 noopiter

* ---------------------------------------------------------------------
* Supply with AC drive, normal mode
* ---------------------------------------------------------------------
vsup  vs  0 dc {vdd} ac 1
rsup  vs  vdd 10

* code 0
xc0  vdd 0 vref0 vraw0 vptat0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xl0  0 vref0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 16
xc16 vdd 0 vref16 vraw16 vptat16 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xl16 0 vref16 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 31
xc31 vdd 0 vref31 vraw31 vptat31 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vref_core
xl31 0 vref31 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
ac dec 20 1 100meg

* rejection at each filtered output, in dB of attenuation
let rej0  = -db(v(vref0)/v(vdd))
let rej16 = -db(v(vref16)/v(vdd))
let rej31 = -db(v(vref31)/v(vdd))
wrdata psrr.txt rej0 rej16 rej31
meas ac min0  min rej0  from=10e3 to=10e6
meas ac min16 min rej16 from=10e3 to=10e6
meas ac min31 min rej31 from=10e3 to=10e6
meas ac at10k0  find rej0  at=10e3
meas ac at10k16 find rej16 at=10e3
meas ac at10k31 find rej31 at=10e3
meas ac psrr_10m_db find rej16 at=10e6

* least over the three codes, and where it falls
let worst = rej0
let code_min = 0
if min16 < min0
  let worst = rej16
  let code_min = 16
end
if min31 < min(min0, min16)
  let worst = rej31
  let code_min = 31
end
meas ac psrr_min_db min worst from=10e3 to=10e6
let f = real(frequency)
let k = 0
let f_min_hz = 0
while k < length(f)
  if f[k] >= 10e3 and f[k] <= 10e6 and worst[k] < psrr_min_db+0.001
    let f_min_hz = f[k]
  end
  let k = k+1
end
echo "f_min_hz = $&f_min_hz"
let psrr_10k_db = min(at10k0, min(at10k16, at10k31))
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_min_code = $&code_min"

* core's own rejection and the filter pole at code 16
let raw16 = -db(v(vraw16)/v(vdd))
meas ac core_10k_db find raw16 at=10e3
let filt_db = db(v(vref16)/v(vraw16))
meas ac lpf_pole_hz when filt_db=-3.0103 fall=1
.endc
.end

* suwa-vref psrr: supply rejection at the filtered output from .ac
* ----------------------------------------------------------------------
* psrr.sp    Supply rejection, 10 kHz to 10 MHz, and filter pole
* ----------------------------------------------------------------------

.include spice/vref_core.sp
.option gmin=1e-15

* ---------------------------------------------------------------------
* Supply with AC drive, core at code 16, normal mode
* ---------------------------------------------------------------------
vsup  vs  0 dc {vdd} ac 1
rsup  vs  vdd 10
xdut vdd 0 vref vref_raw vptat 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
ac dec 20 1 100meg

* rejection at the filtered output, in dB of attenuation
let rej_db = -db(v(vref)/v(vdd))
let rej_raw_db = -db(v(vref_raw)/v(vdd))
meas ac psrr_10k_db find rej_db at=10e3
meas ac psrr_10m_db find rej_db at=10e6
meas ac psrr_min_db min rej_db from=10e3 to=10e6
meas ac core_10k_db find rej_raw_db at=10e3

* filter pole: vref against vref_raw falls by 3 dB
let filt_db = db(v(vref)/v(vref_raw))
meas ac lpf_pole_hz when filt_db=-3.0103 fall=1
.endc
.end

* vref_lpf testbench
* ------------------------------------------------------------------
* lpf.sp   pseudo-resistor, rejection, offset and settle release
* ------------------------------------------------------------------

.option num_threads=1
.option gmin=1e-15

* ------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------

vsupply  supply  0       {vdd}
rsupply  supply  vdd     10
vptat    vptat   0       0.26 ac 0
iref_c   pgate_c 0       40n
iref_p   pgate_p 0       5n
vsettle  drive   0       pwl(0 {vdd} 20u {vdd} 20.005u 0)
rsettle  drive   settle  1k
itest    0       vref    0 ac 0

* ------------------------------------------------------------------
* Core stand-in
* ------------------------------------------------------------------

xdiode_c  pgate_c  pgate_c  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg_c    vref_raw pgate_c  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat     vref_raw vref_raw vptat 0   sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p  pgate_p  pgate_p  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg_p    pbias    pgate_p  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Filter and next-stage gate
* ------------------------------------------------------------------

xdut   0 vref_raw vref settle pbias 0 vptat vref_lpf
xload  0 vref     0    0            sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save vref vref_raw pbias

* offset with the switch open, at two values of gmin
alter vsettle dc=0
op
let offset_uv = (v(vref) - v(vref_raw))*1e6
echo "offset_uv = $&offset_uv"
option gmin=1e-16
op
let offset_low_gmin_uv = (v(vref) - v(vref_raw))*1e6
echo "offset_low_gmin_uv = $&offset_low_gmin_uv"
option gmin=1e-15

* pseudo-resistor, as the impedance at vref far below the pole
alter @itest[acmag]=1
ac lin 1 1m 1m
let r_gohm = mag(v(vref))/1e9
echo "r_gohm = $&r_gohm"
alter @itest[acmag]=0

* transfer from vref_raw to vref
alter @vptat[acmag]=1
ac dec 20 10m 100meg
let transfer_db = db(v(vref)/v(vref_raw))
meas ac pole_hz when transfer_db=-3.0103
meas ac transfer_10k find transfer_db at=10k
let atten_10k_db = -transfer_10k
echo "atten_10k_db = $&atten_10k_db"
alter @vptat[acmag]=0

* release of settle at 20 us
tran 10n 60u
meas tran vref_held find v(vref) at=19.9u
meas tran vref_released find v(vref) at=25u
meas tran vref_late find v(vref) at=60u
let inject_uv = (vref_released - vref_held)*1e6
let drift_uv = (vref_late - vref_released)*1e6
echo "inject_uv = $&inject_uv"
echo "drift_uv = $&drift_uv"
.endc
.end

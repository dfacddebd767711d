* buffer: vref_buffer and vref_mux, stability, follower error, settling, off current

* ==================================================================
* buffer.sp   Test buffer and mux testbench
* ==================================================================

.option num_threads=1

* The off current is tens of pA, and the default gmin passes about 2 pA
* through every reverse-biased junction, so gmin is lowered.
* noopiter: from zero, the direct Newton attempt never converged on this
* circuit before gmin stepping; skipping it saves about a fifth of
* each operating point (design notes, note 33)
.option gmin=1e-15 noopiter

* ------------------------------------------------------------------
* Supply and meters
* ------------------------------------------------------------------

vsupply          supply      0           {vdd}
rsupply          supply      vdd         10
vbuffer_meter    vdd         vdd_buffer  0

* ------------------------------------------------------------------
* Bias legs, switched at the drain as in the core
* ------------------------------------------------------------------

ibench           pbias       0           5n
xleg_diode       pbias       pbias       vdd         vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg_buffer      leg_buffer  pbias       vdd         vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg_replica     leg_replica pbias       vdd         vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_buffer   ibias_feed  test_mode_n leg_buffer  vdd  sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_replica  irep_feed   test_mode_n leg_replica vdd  sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vibias_meter     ibias_feed  ibias       0
virep_meter      irep_feed   irep        0

* ------------------------------------------------------------------
* Mux inputs
* ------------------------------------------------------------------

vraw_source      raw_source  0           dc 0.7
rraw_source      raw_source  raw_meter   1k
vraw_meter       raw_meter   vref_raw    0
vptat_source     ptat_source 0           dc 0.3 ac 1
rptat_source     ptat_source ptat_meter  1k
vptat_meter      ptat_meter  vptat       0

* ------------------------------------------------------------------
* Test logic, select at 20 us and exit at 300 us
* ------------------------------------------------------------------

vtest_mode       test_mode_source   0 pwl(0 {vdd} 300u {vdd} 300.005u 0)
vtest_mode_n     test_mode_n_source 0 pwl(0 0     300u 0     300.005u {vdd})
vsel_ptat        sel_ptat_source    0 pwl(0 {vdd} 20u  {vdd} 20.005u  0)
vsel_raw         sel_raw_source     0 pwl(0 0     20u  0     20.005u  {vdd} 300u {vdd} 300.005u 0)
vsel_ctat        sel_ctat_source    0 0
rtest_mode       test_mode_source   test_mode   1k
rtest_mode_n     test_mode_n_source test_mode_n 1k
rsel_ptat        sel_ptat_source    sel_ptat    1k
rsel_raw         sel_raw_source     sel_raw     1k
rsel_ctat        sel_ctat_source    sel_ctat    1k

* ------------------------------------------------------------------
* Blocks and tester load
* ------------------------------------------------------------------

xmux             0 vref_raw vptat irep sel_raw sel_ptat sel_ctat test_mode_n in vref_mux
xbuffer          vdd_buffer 0 in out ibias test_mode test_mode_n vref_buffer
cload            out 0 10p

.control
set num_threads=1
let failed = 0

* Loop gain at 0.7 V in. The inverting input is inside the block, so the
* loop gain is taken from the closed loop as out / (in - out).
alter vptat_source dc = 0.7
ac dec 40 1 10meg
let loop_gain = v(out) / (v(in) - v(out))
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
let unity_hz = -1
let unity_deg = -1000
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
if unity_hz < 0 | unity_deg < -999
  echo "buffer: unity-gain crossing not found"
  let failed = 1
else
  let phase_margin_deg = 180 + unity_deg
  let unity_khz = unity_hz / 1e3
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_khz = $&unity_khz"
end

* follower error at both ends of the input range
dc vptat_source 0.1 0.9 0.8
let error_mv = 1e3 * (v(out) - v(in))
if length(error_mv) < 2
  echo "buffer: dc sweep incomplete"
  let failed = 1
else
  let error_low_mv = error_mv[0]
  let error_high_mv = error_mv[1]
  echo "error_low_mv = $&error_low_mv"
  echo "error_high_mv = $&error_high_mv"
end

* settling after the mux change, band 0.05% of the 0.4 V step
alter vptat_source dc = 0.3
tran 100n 500u
let final_v = -1
let settled_s = -1
meas tran final_v avg v(out) from=260u to=290u
let band_v = 0.0005 * 0.4
let settle_error = abs(v(out) - final_v)
meas tran settled_s when settle_error=band_v cross=last from=20u to=295u
if final_v < 0 | settled_s < 20u
  echo "buffer: settling measure failed"
  let failed = 1
else
  let settle_us = (settled_s - 20u) / 1u
  echo "settle_us = $&settle_us"
end

* off current into both blocks, 150 us after test exit
let ibuffer = -1
let ibias_in = -1
let irep_in = -1
let iraw_in = -1
let iptat_in = -1
meas tran ibuffer avg i(vbuffer_meter) from=450u to=500u
meas tran ibias_in avg i(vibias_meter) from=450u to=500u
meas tran irep_in avg i(virep_meter) from=450u to=500u
meas tran iraw_in avg i(vraw_meter) from=450u to=500u
meas tran iptat_in avg i(vptat_meter) from=450u to=500u
if ibuffer = -1 | ibias_in = -1 | irep_in = -1 | iraw_in = -1 | iptat_in = -1
  echo "buffer: off-current measure failed"
  let failed = 1
else
  let ioff_na = (ibuffer + ibias_in + irep_in + iraw_in + iptat_in) / 1n
  echo "ioff_na = $&ioff_na"
end

if failed > 0
  echo "buffer: bench incomplete"
end
.endc

.end

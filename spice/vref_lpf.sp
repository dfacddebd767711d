* --------------------------------------------------------------------
* vref_lpf.sp   pseudo-resistor filter with fast-settle switch
* --------------------------------------------------------------------

.subckt vref_lpf vss vref_raw vref settle pbias hold vptat

* --------------------------------------------------------------------
* Pseudo-resistor and replica
* --------------------------------------------------------------------
* Fifteen units in series against thirty in the replica give 450 times a
* unit's zero-VDS resistance, about 2.5 GOhm at 5 nA. All units sit in one
* isolated p-well tied, with its deep n-well, to vref_raw, so no junction
* of the stack leaks into vref.

* replica
xreplica1   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ small gate area limits pbias coupling
xreplica2   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica3   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica4   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica5   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica6   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica7   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica8   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica9   pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica10  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica11  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica12  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica13  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica14  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica15  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica16  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica17  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica18  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica19  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica20  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica21  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica22  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica23  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica24  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica25  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica26  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica27  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica28  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica29  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1
xreplica30  pbias    pbias  vref_raw vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xreplica1

* stack
xstack1     vref_raw pbias  stack1   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.088 pd=1.42  ps=0.42  $ replica unit, so R tracks over process
xstack2     stack1   pbias  stack2   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack3     stack2   pbias  stack3   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack4     stack3   pbias  stack4   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack5     stack4   pbias  stack5   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack6     stack5   pbias  stack6   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack7     stack6   pbias  stack7   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack8     stack7   pbias  stack8   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack9     stack8   pbias  stack9   vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack10    stack9   pbias  stack10  vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack11    stack10  pbias  stack11  vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack12    stack11  pbias  stack12  vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack13    stack12  pbias  stack13  vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack14    stack13  pbias  stack14  vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.088 pd=0.42  ps=0.42  $ as xstack1, shared diffusion
xstack15    stack14  pbias  vref     vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.088 as=0.122 pd=0.42  ps=1.42  $ as xstack1, contacted end on vref

* --------------------------------------------------------------------
* Settle switch and capacitor
* --------------------------------------------------------------------
* The switch shares the stack's p-well (body on vref_raw). In the substrate
* its threshold rises with vref_raw, and at slow_cold it barely conducted
* above 0.78 V, which held the power-up settling at 203 us. The p-well
* costs about 14% more charge injection at fast_hot (about 0.11 mV).

xsettle     vref_raw settle vref     vref_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, for charge injection
xhold       vref_raw hold   vref     vref_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.088 pd=1.42 ps=0.42  $ start-up hold: lvt, so that it conducts on a supply near 1 V; shares the vref diffusion with xsettle

xcap1       vref     vss      sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 4.7 pF in all, for settle charge injection
xcap2       vref     vss      sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ as xcap1
xcap3       vref     vss      sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ as xcap1
xcap4       vref     vss      sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ as xcap1

* --------------------------------------------------------------------
* Slow pbias
* --------------------------------------------------------------------
* pbias can rise only as fast as leg P charges this capacitor, about
* 10 mV/us. After a supply dip vref_raw and pbias overshoot for tens of
* microseconds on the supply's return, and a pbias that followed them
* turned the pseudo-resistor hard on and copied the overshoot into vref
* (+15 % at tt for a 50 us dip to 0.6 V). Here pbias is still low when
* vref_raw overshoots, so the pseudo-resistor stays off. At power-up
* pbias reaches its level in about 100 us, within the start-up's hold.

xpcap       vss      pbias    vss      vss      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 0.55 pF in inversion

* --------------------------------------------------------------------
* Vptat clamp
* --------------------------------------------------------------------
* A supply dip to about 0.6 V leaves the stack without gate drive while
* legs B and C still run, so vptat climbs, and on the supply's return
* vref_raw overshoots by up to 0.6 V for tens of microseconds (codes 0
* and 31 worst). vref_raw is the p-well of the pseudo-resistor, and that
* forward bias pumped vref up 3 to 7 % for good. xdet conducts once
* vref_raw stands an lvt threshold above vref, and the mirror xkd, xclamp
* pulls vptat down until it no longer does. Normally vref_raw equals vref
* and xdet is off; its leakage costs 1 mV at fast_hot.

xdet        kd       vref     vref_raw vref_raw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gate on vref: 1 dB of rejection at 7 MHz
xkd         kd       kd       vss      vss      sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp      vptat    kd       vss      vss      sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ four times xkd: holds vptat against legs B and C

.ends vref_lpf

* ----------------------------------------------------------------------
* vref_ctat.sp    Diode-connected CTAT device on vptat
* ----------------------------------------------------------------------
* Leg C and the filter's replica current (8.5 units, about 100 nA) put
* this device near the onset of moderate inversion. Its L sets the slope
* of VGS against temperature, and 0.8/2.2 um balances the stack's vptat slope
* at tt, so the box TC is left to curvature. Its body stays on vss, so its
* threshold rises with vptat as well.

.subckt vref_ctat vref_raw vptat vss
xct   vref_raw vref_raw vptat vss sky130_fd_pr__nfet_01v8 w=0.8 l=2.2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ L >= 2 um keeps corner VTH shifts small; L trims the slope
.ends vref_ctat

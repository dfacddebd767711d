* ----------------------------------------------------------------------
* vref_ctat.sp    Diode-connected CTAT device on vptat
* ----------------------------------------------------------------------
* Leg C and the filter's replica current (8.5 units, about 100 nA) put
* this device near the onset of moderate inversion. Its L sets the slope
* of VGS against temperature: a longer device runs at a higher inversion
* level, where VGS falls less with temperature. On the extracted core
* 0.8/2.2 um balanced the stack's vptat slope only at code 24 (about
* -115 uV/K at code 16, tt); 0.8/3.9 um puts the balance at code 16, so
* that a typical part trims to the middle of the range with its box TC
* left to curvature (design notes, note 34). Its body stays on vss, so
* its threshold rises with vptat as well.

.subckt vref_ctat vref_raw vptat vss
xct   vref_raw vref_raw vptat vss sky130_fd_pr__nfet_01v8 w=0.8 l=3.9 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ L = 3.9 um: zero slope at code 16 on the extracted core at tt
.ends vref_ctat

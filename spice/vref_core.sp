* ----------------------------------------------------------------------
* vref_core.sp    Reference core: everything but the mux and buffer
* ----------------------------------------------------------------------

.subckt vref_core vdd vss vref vref_raw vptat settle test_mode_n lbuf lrep
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27
+ therm28 therm29 therm30

xmirror  vdd vss gp vcas n1 a vptat vref_raw pbias lbuf lrep test_mode_n fd a vref_mirror
xptat    fd vss a vptat n1 a a therm0 therm1 therm2 therm3 therm4 therm5 therm6
+        therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+        therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+        therm24 therm25 therm26 therm27 therm28 therm29 therm30 vref_ptat
xctat    vref_raw vptat vss vref_ctat
xlpf     vss vref_raw vref settle pbias hold vptat vref_lpf
xstartup vdd vss gp vcas n1 a vref_raw hold vref_startup

.ends vref_core

* ----------------------------------------------------------------------
* vref_top.sp    suwa-vref macro: core, test logic, mux and buffer
* ----------------------------------------------------------------------

.subckt vref_top vdd vss vref trim4 trim3 trim2 trim1 trim0 fast_settle rst_n
+ test_clk test_data test_out

xcore    vdd vss vref vref_raw vptat settle test_mode_n lbuf lrep therm0
+        therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+        therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17
+        therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25
+        therm26 therm27 therm28 therm29 therm30 vref_core
xlogic   vdd vss rst_n test_clk test_data fast_settle trim0 trim1 trim2 trim3 trim4
+        test_mode test_mode_n sel_raw sel_ptat sel_ctat settle settle_n
+        therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+        therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17
+        therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25
+        therm26 therm27 therm28 therm29 therm30 vref_logic
xmux     vss vref_raw vptat lrep sel_raw sel_ptat sel_ctat test_mode_n tmux vref_mux
xbuffer  vdd vss tmux test_out lbuf test_mode test_mode_n vref_buffer
.ends vref_top

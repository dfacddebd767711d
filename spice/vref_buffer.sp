* ==================================================================
* vref_buffer.sp   Test-mode follower for the trim readout
* ==================================================================

.subckt vref_buffer vdd vss in out ibias test_mode test_mode_n

* ------------------------------------------------------------------
* Bias mirror, unit leg times 8
* ------------------------------------------------------------------

xbias_diode       ibias       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 nA unit, weak inversion near 0.35 V
xbias_1           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ eight units, DIBL at pgate adds about 25%
xbias_2           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbias_3           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbias_4           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbias_5           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbias_6           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbias_7           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbias_8           pgate       ibias       bias_return vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* PMOS mirror on the switched rail
* ------------------------------------------------------------------

xmirror_diode_1   pgate       pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two units of about 26 nA
xmirror_diode_2   pgate       pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xtail             tail        pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one unit, 10 to 20 nA a side over 4 to 7 nA of bias
xsource_1         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 24 units set gm2 against 10 pF and the pair gate
xsource_2         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_3         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_4         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_5         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_6         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_7         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_8         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_9         out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_10        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_11        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_12        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_13        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_14        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_15        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_16        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_17        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_18        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_19        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_20        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_21        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_22        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_23        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xsource_24        out         pgate       vdd_sw      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=8     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------

xpair_in          stage1      in          tail        vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=20    nf=1 ad=17.4   as=17.4   pd=120.6  ps=120.6  $ 1200 um2 for under 1 mV sigma offset
xpair_fb          mirror      out         tail        vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=20    nf=1 ad=17.4   as=17.4   pd=120.6  ps=120.6  $ body on vdd lifts VSG for 0.1 V inputs
xload_diode       mirror      mirror      vss         vss  sky130_fd_pr__nfet_01v8_lvt w=14    l=16    nf=1 ad=4.06   as=4.06   pd=28.58  ps=28.58  $ lvt, so 0.1 V inputs leave the pair saturated
xload_out         stage1      mirror      vss         vss  sky130_fd_pr__nfet_01v8_lvt w=14    l=16    nf=1 ad=4.06   as=4.06   pd=28.58  ps=28.58  $ 224 um2, as its gm is 1.3 times the pair gm

* ------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------

xdriver           out         stage1      vss         vss  sky130_fd_pr__nfet_01v8_lvt w=72    l=1     nf=1 ad=20.88  as=20.88  pd=144.6  ps=144.6  $ wide and short, so stage1 sits near the mirror voltage with little gate load
xcomp             stage1      out                          sky130_fd_pr__cap_mim_m3_1  w=32    l=32   $ 2.0 pF against the load mirror pole, bottom plate (c1) on out

* ------------------------------------------------------------------
* Test-mode gating
* ------------------------------------------------------------------

xsupply_switch    vdd_sw      test_mode_n vdd         vdd  sky130_fd_pr__pfet_01v8     w=4     l=1     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ standard VT for fA off leakage, 4 mV drop at 0.7 uA
xsupply_pulldown  vdd_sw      test_mode_n vss         vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ rail at vss when off, so the lvt sources draw no GIDL
xgate_pulldown    pgate       test_mode_n vss         vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum size, holds the node only
xbias_switch      bias_return test_mode   vss         vss  sky130_fd_pr__nfet_01v8     w=1     l=1     nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ about 60 nA with under 1 mV drop
xbias_pulldown    ibias       test_mode_n vss         vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstage1_pulldown  stage1      test_mode_n vss         vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xout_pulldown     out         test_mode_n vss         vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ discharges 10 pF within a microsecond

.ends vref_buffer

* ==================================================================
* vref_mux.sp   Test-mode 3:1 selector and CTAT replica
* ==================================================================

.subckt vref_mux vss vref_raw vptat irep sel_raw sel_ptat sel_ctat test_mode_n out

* ------------------------------------------------------------------
* Pass gates
* ------------------------------------------------------------------

xpass_raw         out         sel_raw     vref_raw    vss  sky130_fd_pr__nfet_01v8     w=1     l=1     nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ L=1 holds off leakage under 1 pA at fast_hot
xpass_ptat        out         sel_ptat    vptat       vss  sky130_fd_pr__nfet_01v8     w=1     l=1     nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpass_ctat        out         sel_ctat    irep        vss  sky130_fd_pr__nfet_01v8     w=1     l=1     nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xout_pulldown     out         test_mode_n vss         vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum size, holds out only

* ------------------------------------------------------------------
* CTAT replica
* ------------------------------------------------------------------

xctat_rep1        irep        irep        rep1        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18   $ nine CTAT devices in series: one unit leg gives about the CTAT device's current density
xctat_rep2        rep1        irep        rep2        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep3        rep2        irep        rep3        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep4        rep3        irep        rep4        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep5        rep4        irep        rep5        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep6        rep5        irep        rep6        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep7        rep6        irep        rep7        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep8        rep7        irep        rep8        vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xctat_rep9        rep8        irep        vss         vss  sky130_fd_pr__nfet_01v8     w=0.8   l=2.2   nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18

.ends vref_mux

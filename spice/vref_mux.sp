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

xctat_rep         irep        irep        vss         vss  sky130_fd_pr__nfet_01v8     w=1     l=16    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ CTAT replica on vss, long L for small corner VTH shifts

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

cw_out            out         vss         5f
cw_irep           irep        vss         3f

.ends vref_mux

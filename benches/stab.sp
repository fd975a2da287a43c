* Ducova feedback loops: loop gain with each loop opened by L and C
* =============================================================================
* stab.sp : phase margin of every feedback loop, C_T held, latch parked
* =============================================================================
* Each fragment holds one block with its own bias and supply and opens its
* loops between the _O and _I ports. The triangle's loops are taken with C_T
* held through a source and 1 kohm at u = 0.05, 0.5 and 1. The PTAT core loop
* is a positive-feedback loop below unity gain, so it gives a gain margin.
* The squarer and expamp loops with the triangle near u = 0, on the chain's
* own bias, are opened in stab_crest.sp.
* PTAT core with consumer-like diode loads, opened by bias.inc
Vbias_vdda  bias_vdda bias_gnd_ref {vdd}
Vbias_gnd   bias_gnd_ref 0 0
Rbias_enh   bias_vdda bias_enh  10k
Rbias_enbh  bias_enbh 0         10k
Xbias       bias_vdda 0 bias_enh bias_enbh bias_ready bias_iun_tri bias_iup_tri
+           bias_iup_sq bias_iun_exp bias_izn_vg bias_izp_vg bias_iun_out bias_iup_out
+           bias_iup_det bias_iup_tim bias_core_o bias_core_i bias_vbe_o bias_vbe_i ptat_bias
Cbias_ready bias_ready 0 20f
Xbias_l1    bias_iun_tri bias_iun_tri bias_vdda bias_vdda sg13_hv_pmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbias_l2    bias_iun_exp bias_iun_exp bias_vdda bias_vdda sg13_hv_pmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbias_l3    bias_izn_vg  bias_izn_vg  bias_vdda bias_vdda sg13_hv_pmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbias_l4    bias_iun_out bias_iun_out bias_vdda bias_vdda sg13_hv_pmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbias_l5    bias_iup_tri bias_iup_tri 0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xbias_l6    bias_iup_sq  bias_iup_sq  0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xbias_l7    bias_izp_vg  bias_izp_vg  0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xbias_l8    bias_iup_out bias_iup_out 0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xbias_l9    bias_iup_det bias_iup_det 0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xbias_l10   bias_iup_tim bias_iup_tim 0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
.include stab/bias.inc
.include stab/tri_osc.inc
.include stab/shaper.inc
.param hbt_selft=1
.param vddd=1.2

* loop nodes of every fragment, since a .save in one drops all others
.save v(bias_core_o) v(bias_vbe_lg) v(shp_sqbuf_lg) v(shp_expbuf_lg)
.save v(tri05_tix_tix_o) v(tri05_tih_tih_o) v(tri50_tix_tix_o) v(tri50_tih_tih_o)
.save v(tri100_tix_tix_o) v(tri100_tih_tih_o)

.ac dec 20 1 10G

* one margin per loop and point
.meas ac pm_deg param='pm_shp_sqbuf'
.meas ac pm_deg param='pm_shp_expbuf'
.meas ac pm_deg param='pm_tri_tix_05'
.meas ac pm_deg param='pm_tri_tix_50'
.meas ac pm_deg param='pm_tri_tix_100'
.meas ac pm_deg param='pm_tri_tih_05'
.meas ac pm_deg param='pm_tri_tih_50'
.meas ac pm_deg param='pm_tri_tih_100'
.meas ac pm_deg param='pm_bias_vbe'
.meas ac gm_bias_core_db param='gm_bias_core'
.end

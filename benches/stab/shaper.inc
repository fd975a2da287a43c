* ==============================================================================
* shaper.inc : loop gain of the squarer and expamp servos
* ==============================================================================
* Each loop is opened between its _O and _I ports by 1T of L (closed at DC) and
* driven through 1T of C. The inverting E element turns v(_O) into the loop gain.

* ------------------------------------------------------------------------------
* Core with its own supply and bias, triangle held at u = 0.5
* ------------------------------------------------------------------------------
Vshp_vdd   shp_vdda    0           {vdd}
Rshp_enh   shp_vdda    shp_enh     10k
Rshp_enbh  shp_enbh    0           10k
Ishp_usq   shp_vdda    shp_iup_sq  10u
Rshp_usq   shp_vdda    shp_iup_sq  10Meg
Ishp_zexp  shp_izn_exp 0           10u
Rshp_zexp  shp_izn_exp 0           10Meg
Ishp_znvg  shp_izn_vg  0           10u
Rshp_znvg  shp_izn_vg  0           10Meg
Ishp_zpvg  shp_vdda    shp_izp_vg  10u
Rshp_zpvg  shp_vdda    shp_izp_vg  10Meg
Ishp_tri   shp_vdda    shp_itri    10u
Rshp_tri   shp_itri    0           1G
Ishp_sub   shp_vdda    shp_isum    55.8u
Xshp_load  shp_isum    shp_isum    shp_vdda  shp_vdda  sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u

Xshp_sq    shp_vdda 0 shp_enh shp_enbh shp_iup_sq shp_itri shp_isq1 shp_isq2 shp_sqbuf_o shp_sqbuf_i squarer
Xshp_exp   shp_vdda 0 shp_enh shp_enbh shp_izn_exp shp_isq1 shp_isum shp_expbuf_o shp_expbuf_i expamp
Xshp_vg    shp_vdda 0 shp_enh shp_enbh shp_izn_vg shp_izp_vg shp_isq2 shp_isum vgmirror

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
Lshp_sqbuf   shp_sqbuf_o   shp_sqbuf_i   1T
Cshp_sqbuf   shp_sqbuf_i   shp_sqbuf_ac  1T
Vshp_sqbuf   shp_sqbuf_ac  0             DC 0 AC 1
Eshp_sqbuf   shp_sqbuf_lg  0             shp_sqbuf_o   0  -1

Lshp_expbuf  shp_expbuf_o  shp_expbuf_i  1T
Cshp_expbuf  shp_expbuf_i  shp_expbuf_ac 1T
Vshp_expbuf  shp_expbuf_ac 0             DC 0 AC 1
Eshp_expbuf  shp_expbuf_lg 0             shp_expbuf_o  0  -1

* ------------------------------------------------------------------------------
* Phase margins
* ------------------------------------------------------------------------------
.meas ac ugf_shp_sqbuf   when vdb(shp_sqbuf_lg)=0 fall=1
.meas ac ph_shp_sqbuf    find vp(shp_sqbuf_lg) when vdb(shp_sqbuf_lg)=0 fall=1
.meas ac pm_shp_sqbuf    param='180 + ph_shp_sqbuf*57.2958'
.meas ac ugf_shp_expbuf  when vdb(shp_expbuf_lg)=0 fall=1
.meas ac ph_shp_expbuf   find vp(shp_expbuf_lg) when vdb(shp_expbuf_lg)=0 fall=1
.meas ac pm_shp_expbuf   param='180 + ph_shp_expbuf*57.2958'

* ==============================================================================
* shaper.inc : loop gain of the squarer and expamp servos
* ==============================================================================
* Each loop is opened between its _O and _I ports by 1T of L (closed at DC) and
* driven through 1T of C. The inverting E element turns v(_O) into the loop gain.

* ------------------------------------------------------------------------------
* Chain with its own supply and bias, triangle held at u = 0.5
* ------------------------------------------------------------------------------
Vshp_vdd   shp_vdda     0            {vdd}
Rshp_enh   shp_vdda     shp_enh      10k
Rshp_enbh  shp_enbh     0            10k
Ishp_usq   shp_vdda     shp_iup_sq   10u
Rshp_usq   shp_vdda     shp_iup_sq   10Meg
Ishp_uexp  shp_iun_exp  0            10u
Rshp_uexp  shp_iun_exp  0            10Meg
Ishp_znvg  shp_izn_vg   0            10u
Rshp_znvg  shp_izn_vg   0            10Meg
Ishp_zpvg  shp_vdda     shp_izp_vg   10u
Rshp_zpvg  shp_vdda     shp_izp_vg   10Meg
Ishp_unout shp_iun_out  0            10u
Rshp_unout shp_iun_out  0            10Meg
Ishp_upout shp_vdda     shp_iup_out  10u
Rshp_upout shp_vdda     shp_iup_out  10Meg
Ishp_tri   shp_vdda     shp_itri     10u
Rshp_tri   shp_itri     0            1G

Xshp_sq    shp_vdda 0 shp_enh shp_enbh shp_iup_sq shp_itri shp_isq1 shp_isq2 shp_sqbuf_o shp_sqbuf_i squarer
Xshp_exp   shp_vdda 0 shp_enh shp_enbh shp_iun_exp shp_isq1 shp_isum shp_expbuf_o shp_expbuf_i expamp
* code 64, mid-scale
Xshp_vg    shp_vdda 0 shp_enh shp_enbh shp_izn_vg shp_izp_vg shp_isq2 shp_isum 0 0 0 0 0 0 shp_vdda
+          shp_vdda shp_vdda shp_vdda shp_vdda shp_vdda shp_vdda 0 vgmirror
* replica off, into the detector load
Xshp_out   shp_vdda 0 shp_enh shp_enbh shp_iun_out shp_iup_out shp_isum shp_iout 0 shp_vdda shp_irep outstage
Rshp_rep   shp_irep     0            20k

* Coil returned to 1.65 V
Cshp_coil  shp_iout     0            10p
Lshp_coil  shp_iout     shp_coil_m   20u
Rshp_coil  shp_coil_m   shp_coil_r   1.257
Vshp_coil  shp_coil_r   0            1.65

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
* The plain v() measures put the loop-gain nodes on the save list of a later
* run, which does not parse vdb() or vp() and would drop them.
.meas ac lg_shp_sqbuf    find v(shp_sqbuf_lg) at=1
.meas ac lg_shp_expbuf   find v(shp_expbuf_lg) at=1
.meas ac ugf_shp_sqbuf   when vdb(shp_sqbuf_lg)=0 fall=1
.meas ac ph_shp_sqbuf    find vp(shp_sqbuf_lg) when vdb(shp_sqbuf_lg)=0 fall=1
.meas ac pm_shp_sqbuf    param='180 + ph_shp_sqbuf*57.2958'
.meas ac ugf_shp_expbuf  when vdb(shp_expbuf_lg)=0 fall=1
.meas ac ph_shp_expbuf   find vp(shp_expbuf_lg) when vdb(shp_expbuf_lg)=0 fall=1
.meas ac pm_shp_expbuf   param='180 + ph_shp_expbuf*57.2958'

* ==============================================================================
* tri_osc.inc : V-to-I and V_H buffer loops at three triangle points
* ==============================================================================
* CT is held through 1 kohm at V_H - u (V_H - V_L) with the latch parked in
* the discharge state, the taps deselected and C_T released. The bias currents
* follow absolute temperature like I_U. Each loop is broken alone with 1T / 1T and driven by
* an inverted AC source, so the printed phase of the output is that of the
* return ratio. The .save lines are needed because ngspice drops the AC data
* when a .meas names vdb() or vp() and nothing else is saved.

* ------------------------------------------------------------------------------
* u = 0.05, loop tix
* ------------------------------------------------------------------------------
Vtri05_tix_vdda tri05_tix_vdda 0 {vdd}
Vtri05_tix_en   tri05_tix_en   0 {vdd}
Vtri05_tix_enb  tri05_tix_enb  0 0
Vtri05_tix_chg  tri05_tix_chg  0 0
Btri05_tix_un tri05_tix_iun 0 I = 10u * (temper + 273.15) / 300.15
Rtri05_tix_un   tri05_tix_iun  0 10meg
Btri05_tix_up tri05_tix_vdda tri05_tix_iup I = 10u * (temper + 273.15) / 300.15
Rtri05_tix_up   tri05_tix_vdda tri05_tix_iup 10meg
Btri05_tix_sq tri05_tix_vdda tri05_tix_iupsq I = 10u * (temper + 273.15) / 300.15
Rtri05_tix_sq   tri05_tix_vdda tri05_tix_iupsq 10meg
Xtri05_tix_osc  tri05_tix_vdda 0 tri05_tix_en tri05_tix_enb tri05_tix_en tri05_tix_iun tri05_tix_iup tri05_tix_ct tri05_tix_itri tri05_tix_vh tri05_tix_vl tri05_tix_hold tri05_tix_chg tri05_tix_vbnc tri05_tix_tix_o tri05_tix_tix_i tri05_tix_tih tri05_tix_tih 0 tri05_tix_vdda 0 tri05_tix_vdda 0 tri05_tix_vdda tri05_tix_en tri05_tix_enb tri05_tix_vm tri05_tix_vbn tri_osc
Xtri05_tix_win  tri05_tix_vdda 0 tri05_tix_en tri05_tix_enb tri05_tix_clkh tri05_tix_ct tri05_tix_vh tri05_tix_vl tri05_tix_vbn tri05_tix_hold tri05_tix_chg_free tri05_tix_iup tri05_tix_vm wincomp
Xtri05_tix_sq   tri05_tix_vdda 0 tri05_tix_en tri05_tix_enb tri05_tix_iupsq tri05_tix_itri tri05_tix_isq1 tri05_tix_isq2 tri05_tix_sqbuf tri05_tix_sqbuf squarer
Rtri05_tix_sq1  tri05_tix_isq1 tri05_tix_sqret 1k
Rtri05_tix_sq2  tri05_tix_isq2 tri05_tix_sqret 1k
Vtri05_tix_sqr  tri05_tix_sqret 0 1.2
Ltri05_tix_vhs  tri05_tix_vh  tri05_tix_vhs 1T
Ctri05_tix_vhs  tri05_tix_vhs 0 1T
Ltri05_tix_vls  tri05_tix_vl  tri05_tix_vls 1T
Ctri05_tix_vls  tri05_tix_vls 0 1T
Etri05_tix_hold tri05_tix_cth 0 vol='v(tri05_tix_vhs) - 0.05*(v(tri05_tix_vhs) - v(tri05_tix_vls))'
Rtri05_tix_hold tri05_tix_cth tri05_tix_ct 1k
Ltri05_tix_brk  tri05_tix_tix_o tri05_tix_tix_i 1T
Ctri05_tix_brk  tri05_tix_tix_i tri05_tix_ac 1T
Vtri05_tix_ac   tri05_tix_ac 0 0 ac 1 180
.save v(tri05_tix_tix_o)
.meas ac tri05_tix_ugf when vdb(tri05_tix_tix_o)=0 fall=1
.meas ac tri05_tix_ph find vp(tri05_tix_tix_o) when vdb(tri05_tix_tix_o)=0 fall=1
.meas ac pm_tri_tix_05 param='180 + 57.29578*tri05_tix_ph'

* ------------------------------------------------------------------------------
* u = 0.05, loop tih
* ------------------------------------------------------------------------------
Vtri05_tih_vdda tri05_tih_vdda 0 {vdd}
Vtri05_tih_en   tri05_tih_en   0 {vdd}
Vtri05_tih_enb  tri05_tih_enb  0 0
Vtri05_tih_chg  tri05_tih_chg  0 0
Btri05_tih_un tri05_tih_iun 0 I = 10u * (temper + 273.15) / 300.15
Rtri05_tih_un   tri05_tih_iun  0 10meg
Btri05_tih_up tri05_tih_vdda tri05_tih_iup I = 10u * (temper + 273.15) / 300.15
Rtri05_tih_up   tri05_tih_vdda tri05_tih_iup 10meg
Btri05_tih_sq tri05_tih_vdda tri05_tih_iupsq I = 10u * (temper + 273.15) / 300.15
Rtri05_tih_sq   tri05_tih_vdda tri05_tih_iupsq 10meg
Xtri05_tih_osc  tri05_tih_vdda 0 tri05_tih_en tri05_tih_enb tri05_tih_en tri05_tih_iun tri05_tih_iup tri05_tih_ct tri05_tih_itri tri05_tih_vh tri05_tih_vl tri05_tih_hold tri05_tih_chg tri05_tih_vbnc tri05_tih_tix tri05_tih_tix tri05_tih_tih_o tri05_tih_tih_i 0 tri05_tih_vdda 0 tri05_tih_vdda 0 tri05_tih_vdda tri05_tih_en tri05_tih_enb tri05_tih_vm tri05_tih_vbn tri_osc
Xtri05_tih_win  tri05_tih_vdda 0 tri05_tih_en tri05_tih_enb tri05_tih_clkh tri05_tih_ct tri05_tih_vh tri05_tih_vl tri05_tih_vbn tri05_tih_hold tri05_tih_chg_free tri05_tih_iup tri05_tih_vm wincomp
Xtri05_tih_sq   tri05_tih_vdda 0 tri05_tih_en tri05_tih_enb tri05_tih_iupsq tri05_tih_itri tri05_tih_isq1 tri05_tih_isq2 tri05_tih_sqbuf tri05_tih_sqbuf squarer
Rtri05_tih_sq1  tri05_tih_isq1 tri05_tih_sqret 1k
Rtri05_tih_sq2  tri05_tih_isq2 tri05_tih_sqret 1k
Vtri05_tih_sqr  tri05_tih_sqret 0 1.2
Ltri05_tih_vhs  tri05_tih_vh  tri05_tih_vhs 1T
Ctri05_tih_vhs  tri05_tih_vhs 0 1T
Ltri05_tih_vls  tri05_tih_vl  tri05_tih_vls 1T
Ctri05_tih_vls  tri05_tih_vls 0 1T
Etri05_tih_hold tri05_tih_cth 0 vol='v(tri05_tih_vhs) - 0.05*(v(tri05_tih_vhs) - v(tri05_tih_vls))'
Rtri05_tih_hold tri05_tih_cth tri05_tih_ct 1k
Ltri05_tih_brk  tri05_tih_tih_o tri05_tih_tih_i 1T
Ctri05_tih_brk  tri05_tih_tih_i tri05_tih_ac 1T
Vtri05_tih_ac   tri05_tih_ac 0 0 ac 1 180
.save v(tri05_tih_tih_o)
.meas ac tri05_tih_ugf when vdb(tri05_tih_tih_o)=0 fall=1
.meas ac tri05_tih_ph find vp(tri05_tih_tih_o) when vdb(tri05_tih_tih_o)=0 fall=1
.meas ac pm_tri_tih_05 param='180 + 57.29578*tri05_tih_ph'

* ------------------------------------------------------------------------------
* u = 0.5, loop tix
* ------------------------------------------------------------------------------
Vtri50_tix_vdda tri50_tix_vdda 0 {vdd}
Vtri50_tix_en   tri50_tix_en   0 {vdd}
Vtri50_tix_enb  tri50_tix_enb  0 0
Vtri50_tix_chg  tri50_tix_chg  0 0
Btri50_tix_un tri50_tix_iun 0 I = 10u * (temper + 273.15) / 300.15
Rtri50_tix_un   tri50_tix_iun  0 10meg
Btri50_tix_up tri50_tix_vdda tri50_tix_iup I = 10u * (temper + 273.15) / 300.15
Rtri50_tix_up   tri50_tix_vdda tri50_tix_iup 10meg
Btri50_tix_sq tri50_tix_vdda tri50_tix_iupsq I = 10u * (temper + 273.15) / 300.15
Rtri50_tix_sq   tri50_tix_vdda tri50_tix_iupsq 10meg
Xtri50_tix_osc  tri50_tix_vdda 0 tri50_tix_en tri50_tix_enb tri50_tix_en tri50_tix_iun tri50_tix_iup tri50_tix_ct tri50_tix_itri tri50_tix_vh tri50_tix_vl tri50_tix_hold tri50_tix_chg tri50_tix_vbnc tri50_tix_tix_o tri50_tix_tix_i tri50_tix_tih tri50_tix_tih 0 tri50_tix_vdda 0 tri50_tix_vdda 0 tri50_tix_vdda tri50_tix_en tri50_tix_enb tri50_tix_vm tri50_tix_vbn tri_osc
Xtri50_tix_win  tri50_tix_vdda 0 tri50_tix_en tri50_tix_enb tri50_tix_clkh tri50_tix_ct tri50_tix_vh tri50_tix_vl tri50_tix_vbn tri50_tix_hold tri50_tix_chg_free tri50_tix_iup tri50_tix_vm wincomp
Xtri50_tix_sq   tri50_tix_vdda 0 tri50_tix_en tri50_tix_enb tri50_tix_iupsq tri50_tix_itri tri50_tix_isq1 tri50_tix_isq2 tri50_tix_sqbuf tri50_tix_sqbuf squarer
Rtri50_tix_sq1  tri50_tix_isq1 tri50_tix_sqret 1k
Rtri50_tix_sq2  tri50_tix_isq2 tri50_tix_sqret 1k
Vtri50_tix_sqr  tri50_tix_sqret 0 1.2
Ltri50_tix_vhs  tri50_tix_vh  tri50_tix_vhs 1T
Ctri50_tix_vhs  tri50_tix_vhs 0 1T
Ltri50_tix_vls  tri50_tix_vl  tri50_tix_vls 1T
Ctri50_tix_vls  tri50_tix_vls 0 1T
Etri50_tix_hold tri50_tix_cth 0 vol='v(tri50_tix_vhs) - 0.5*(v(tri50_tix_vhs) - v(tri50_tix_vls))'
Rtri50_tix_hold tri50_tix_cth tri50_tix_ct 1k
Ltri50_tix_brk  tri50_tix_tix_o tri50_tix_tix_i 1T
Ctri50_tix_brk  tri50_tix_tix_i tri50_tix_ac 1T
Vtri50_tix_ac   tri50_tix_ac 0 0 ac 1 180
.save v(tri50_tix_tix_o)
.meas ac tri50_tix_ugf when vdb(tri50_tix_tix_o)=0 fall=1
.meas ac tri50_tix_ph find vp(tri50_tix_tix_o) when vdb(tri50_tix_tix_o)=0 fall=1
.meas ac pm_tri_tix_50 param='180 + 57.29578*tri50_tix_ph'

* ------------------------------------------------------------------------------
* u = 0.5, loop tih
* ------------------------------------------------------------------------------
Vtri50_tih_vdda tri50_tih_vdda 0 {vdd}
Vtri50_tih_en   tri50_tih_en   0 {vdd}
Vtri50_tih_enb  tri50_tih_enb  0 0
Vtri50_tih_chg  tri50_tih_chg  0 0
Btri50_tih_un tri50_tih_iun 0 I = 10u * (temper + 273.15) / 300.15
Rtri50_tih_un   tri50_tih_iun  0 10meg
Btri50_tih_up tri50_tih_vdda tri50_tih_iup I = 10u * (temper + 273.15) / 300.15
Rtri50_tih_up   tri50_tih_vdda tri50_tih_iup 10meg
Btri50_tih_sq tri50_tih_vdda tri50_tih_iupsq I = 10u * (temper + 273.15) / 300.15
Rtri50_tih_sq   tri50_tih_vdda tri50_tih_iupsq 10meg
Xtri50_tih_osc  tri50_tih_vdda 0 tri50_tih_en tri50_tih_enb tri50_tih_en tri50_tih_iun tri50_tih_iup tri50_tih_ct tri50_tih_itri tri50_tih_vh tri50_tih_vl tri50_tih_hold tri50_tih_chg tri50_tih_vbnc tri50_tih_tix tri50_tih_tix tri50_tih_tih_o tri50_tih_tih_i 0 tri50_tih_vdda 0 tri50_tih_vdda 0 tri50_tih_vdda tri50_tih_en tri50_tih_enb tri50_tih_vm tri50_tih_vbn tri_osc
Xtri50_tih_win  tri50_tih_vdda 0 tri50_tih_en tri50_tih_enb tri50_tih_clkh tri50_tih_ct tri50_tih_vh tri50_tih_vl tri50_tih_vbn tri50_tih_hold tri50_tih_chg_free tri50_tih_iup tri50_tih_vm wincomp
Xtri50_tih_sq   tri50_tih_vdda 0 tri50_tih_en tri50_tih_enb tri50_tih_iupsq tri50_tih_itri tri50_tih_isq1 tri50_tih_isq2 tri50_tih_sqbuf tri50_tih_sqbuf squarer
Rtri50_tih_sq1  tri50_tih_isq1 tri50_tih_sqret 1k
Rtri50_tih_sq2  tri50_tih_isq2 tri50_tih_sqret 1k
Vtri50_tih_sqr  tri50_tih_sqret 0 1.2
Ltri50_tih_vhs  tri50_tih_vh  tri50_tih_vhs 1T
Ctri50_tih_vhs  tri50_tih_vhs 0 1T
Ltri50_tih_vls  tri50_tih_vl  tri50_tih_vls 1T
Ctri50_tih_vls  tri50_tih_vls 0 1T
Etri50_tih_hold tri50_tih_cth 0 vol='v(tri50_tih_vhs) - 0.5*(v(tri50_tih_vhs) - v(tri50_tih_vls))'
Rtri50_tih_hold tri50_tih_cth tri50_tih_ct 1k
Ltri50_tih_brk  tri50_tih_tih_o tri50_tih_tih_i 1T
Ctri50_tih_brk  tri50_tih_tih_i tri50_tih_ac 1T
Vtri50_tih_ac   tri50_tih_ac 0 0 ac 1 180
.save v(tri50_tih_tih_o)
.meas ac tri50_tih_ugf when vdb(tri50_tih_tih_o)=0 fall=1
.meas ac tri50_tih_ph find vp(tri50_tih_tih_o) when vdb(tri50_tih_tih_o)=0 fall=1
.meas ac pm_tri_tih_50 param='180 + 57.29578*tri50_tih_ph'

* ------------------------------------------------------------------------------
* u = 1, loop tix
* ------------------------------------------------------------------------------
Vtri100_tix_vdda tri100_tix_vdda 0 {vdd}
Vtri100_tix_en   tri100_tix_en   0 {vdd}
Vtri100_tix_enb  tri100_tix_enb  0 0
Vtri100_tix_chg  tri100_tix_chg  0 0
Btri100_tix_un tri100_tix_iun 0 I = 10u * (temper + 273.15) / 300.15
Rtri100_tix_un   tri100_tix_iun  0 10meg
Btri100_tix_up tri100_tix_vdda tri100_tix_iup I = 10u * (temper + 273.15) / 300.15
Rtri100_tix_up   tri100_tix_vdda tri100_tix_iup 10meg
Btri100_tix_sq tri100_tix_vdda tri100_tix_iupsq I = 10u * (temper + 273.15) / 300.15
Rtri100_tix_sq   tri100_tix_vdda tri100_tix_iupsq 10meg
Xtri100_tix_osc  tri100_tix_vdda 0 tri100_tix_en tri100_tix_enb tri100_tix_en tri100_tix_iun tri100_tix_iup tri100_tix_ct tri100_tix_itri tri100_tix_vh tri100_tix_vl tri100_tix_hold tri100_tix_chg tri100_tix_vbnc tri100_tix_tix_o tri100_tix_tix_i tri100_tix_tih tri100_tix_tih 0 tri100_tix_vdda 0 tri100_tix_vdda 0 tri100_tix_vdda tri100_tix_en tri100_tix_enb tri100_tix_vm tri100_tix_vbn tri_osc
Xtri100_tix_win  tri100_tix_vdda 0 tri100_tix_en tri100_tix_enb tri100_tix_clkh tri100_tix_ct tri100_tix_vh tri100_tix_vl tri100_tix_vbn tri100_tix_hold tri100_tix_chg_free tri100_tix_iup tri100_tix_vm wincomp
Xtri100_tix_sq   tri100_tix_vdda 0 tri100_tix_en tri100_tix_enb tri100_tix_iupsq tri100_tix_itri tri100_tix_isq1 tri100_tix_isq2 tri100_tix_sqbuf tri100_tix_sqbuf squarer
Rtri100_tix_sq1  tri100_tix_isq1 tri100_tix_sqret 1k
Rtri100_tix_sq2  tri100_tix_isq2 tri100_tix_sqret 1k
Vtri100_tix_sqr  tri100_tix_sqret 0 1.2
Ltri100_tix_vhs  tri100_tix_vh  tri100_tix_vhs 1T
Ctri100_tix_vhs  tri100_tix_vhs 0 1T
Ltri100_tix_vls  tri100_tix_vl  tri100_tix_vls 1T
Ctri100_tix_vls  tri100_tix_vls 0 1T
Etri100_tix_hold tri100_tix_cth 0 vol='v(tri100_tix_vhs) - 1.0*(v(tri100_tix_vhs) - v(tri100_tix_vls))'
Rtri100_tix_hold tri100_tix_cth tri100_tix_ct 1k
Ltri100_tix_brk  tri100_tix_tix_o tri100_tix_tix_i 1T
Ctri100_tix_brk  tri100_tix_tix_i tri100_tix_ac 1T
Vtri100_tix_ac   tri100_tix_ac 0 0 ac 1 180
.save v(tri100_tix_tix_o)
.meas ac tri100_tix_ugf when vdb(tri100_tix_tix_o)=0 fall=1
.meas ac tri100_tix_ph find vp(tri100_tix_tix_o) when vdb(tri100_tix_tix_o)=0 fall=1
.meas ac pm_tri_tix_100 param='180 + 57.29578*tri100_tix_ph'

* ------------------------------------------------------------------------------
* u = 1, loop tih
* ------------------------------------------------------------------------------
Vtri100_tih_vdda tri100_tih_vdda 0 {vdd}
Vtri100_tih_en   tri100_tih_en   0 {vdd}
Vtri100_tih_enb  tri100_tih_enb  0 0
Vtri100_tih_chg  tri100_tih_chg  0 0
Btri100_tih_un tri100_tih_iun 0 I = 10u * (temper + 273.15) / 300.15
Rtri100_tih_un   tri100_tih_iun  0 10meg
Btri100_tih_up tri100_tih_vdda tri100_tih_iup I = 10u * (temper + 273.15) / 300.15
Rtri100_tih_up   tri100_tih_vdda tri100_tih_iup 10meg
Btri100_tih_sq tri100_tih_vdda tri100_tih_iupsq I = 10u * (temper + 273.15) / 300.15
Rtri100_tih_sq   tri100_tih_vdda tri100_tih_iupsq 10meg
Xtri100_tih_osc  tri100_tih_vdda 0 tri100_tih_en tri100_tih_enb tri100_tih_en tri100_tih_iun tri100_tih_iup tri100_tih_ct tri100_tih_itri tri100_tih_vh tri100_tih_vl tri100_tih_hold tri100_tih_chg tri100_tih_vbnc tri100_tih_tix tri100_tih_tix tri100_tih_tih_o tri100_tih_tih_i 0 tri100_tih_vdda 0 tri100_tih_vdda 0 tri100_tih_vdda tri100_tih_en tri100_tih_enb tri100_tih_vm tri100_tih_vbn tri_osc
Xtri100_tih_win  tri100_tih_vdda 0 tri100_tih_en tri100_tih_enb tri100_tih_clkh tri100_tih_ct tri100_tih_vh tri100_tih_vl tri100_tih_vbn tri100_tih_hold tri100_tih_chg_free tri100_tih_iup tri100_tih_vm wincomp
Xtri100_tih_sq   tri100_tih_vdda 0 tri100_tih_en tri100_tih_enb tri100_tih_iupsq tri100_tih_itri tri100_tih_isq1 tri100_tih_isq2 tri100_tih_sqbuf tri100_tih_sqbuf squarer
Rtri100_tih_sq1  tri100_tih_isq1 tri100_tih_sqret 1k
Rtri100_tih_sq2  tri100_tih_isq2 tri100_tih_sqret 1k
Vtri100_tih_sqr  tri100_tih_sqret 0 1.2
Ltri100_tih_vhs  tri100_tih_vh  tri100_tih_vhs 1T
Ctri100_tih_vhs  tri100_tih_vhs 0 1T
Ltri100_tih_vls  tri100_tih_vl  tri100_tih_vls 1T
Ctri100_tih_vls  tri100_tih_vls 0 1T
Etri100_tih_hold tri100_tih_cth 0 vol='v(tri100_tih_vhs) - 1.0*(v(tri100_tih_vhs) - v(tri100_tih_vls))'
Rtri100_tih_hold tri100_tih_cth tri100_tih_ct 1k
Ltri100_tih_brk  tri100_tih_tih_o tri100_tih_tih_i 1T
Ctri100_tih_brk  tri100_tih_tih_i tri100_tih_ac 1T
Vtri100_tih_ac   tri100_tih_ac 0 0 ac 1 180
.save v(tri100_tih_tih_o)
.meas ac tri100_tih_ugf when vdb(tri100_tih_tih_o)=0 fall=1
.meas ac tri100_tih_ph find vp(tri100_tih_tih_o) when vdb(tri100_tih_tih_o)=0 fall=1
.meas ac pm_tri_tih_100 param='180 + 57.29578*tri100_tih_ph'

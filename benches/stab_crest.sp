* Ducova shaper loops at the cosine crest: return ratio by double injection
* =============================================================================
* stab_crest.sp : squarer and expamp loops with the triangle near u = 0
* =============================================================================
* The chain runs on its own bias, as in ducova_core: ptat_bias, tri_osc and
* wincomp, squarer, expamp, vgmirror at code 58 and outstage into the coil,
* with the logic nets at their running levels. C_T is held through 1 kohm at
* V_H - u (V_H - V_L). Near u = 0 the triangle current and I_sq1 fall to the
* pedestal, so the expamp follower runs at its smallest current.
*
* Each loop is opened at its _O / _I ports by a voltage source Vx_v in series
* and a current source Ix_i into the _I side (Middlebrook's double injection).
* One AC run drives the voltage, one the current, every other source at zero:
*     T_v = -v(_O) / v(_I),   T_i = i_y / i_x,
*     T   = (T_v T_i - 1) / (T_v + T_i + 2),
* with i_x the current into the _I side and i_y the current from the junction
* into the _O side. The margin is 180 deg plus the phase of T where |T| falls
* through 1.
.param hbt_selft=1
.param vddd=1.2
.param u_hold=0.01

* supply
Vdda     vdda 0 DC {vdd}
Ven      enh 0 DC {vdd}
Venb     enbh 0 DC 0

* bias
xbias    vdda 0 enh enbh readyh iun_tri iup_tri iup_sq izn_exp izn_vg iup_vg
+        izn_out izp_out iup_det iup_tim core core vbe vbe         ptat_bias
Crdy     readyh 0 20f
* the calibration currents into the diodes of their idle cells
xmldet   iup_det iup_det 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmltim   iup_tim iup_tim 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* triangle, latch parked in the discharge state, taps deselected, run
Vchg     chg 0 0
xtri     vdda 0 enh enbh readyh iun_tri iup_tri ct itri vh vl hold chg vbnc
+        tix tix tih tih 0 vdda 0 vdda 0 vdda enh enbh vm vbn_tri   tri_osc
xcomp    vdda 0 enh enbh clkh ct vh vl vbn_tri hold chg_free iup_tri vm wincomp
Lvhs     vh vhs 1T
Cvhs     vhs 0 1T
Lvls     vl vls 1T
Cvls     vls 0 1T
Ehold    cth 0 vol='v(vhs) - {u_hold} * (v(vhs) - v(vls))'
Rhold    cth ct 1k

* shaper with both loops opened
Vitri    itri itri_sq 0
xsq      vdda 0 enh enbh iup_sq itri_sq isq1 isq2 sq_o sq_i             squarer
xexp     vdda 0 enh enbh izn_exp isq1 isum ex_o ex_i                 expamp
* code 58
xvgm     vdda 0 enh enbh izn_vg iup_vg isq2 isum
+        0 vdda 0 vdda vdda vdda 0 vdda 0 vdda 0 0 0 vdda            vgmirror
* replica off
xout     vdda 0 enh enbh izn_out izp_out isum iout 0 vdda irep       outstage
Rrep     irep 0 20k

* coil returned to 1.65 V
Ccoil    iout 0 10p
Lcoil    iout coil_m 20u
Rcoil    coil_m coil_r 1.257
Vcoil    coil_r 0 1.65

* injection points
Vsq_v    sq_i sq_o DC 0 AC 0
Isq_i    0 sq_i DC 0 AC 0
Vex_v    ex_i ex_o DC 0 AC 0
Iex_i    0 ex_i DC 0 AC 0

.nodeset v(xbias.eb)=0.055

.control
set num_threads=1
op
* triangle current at the hold point
let itri_ua = i(vitri) * 1e6
echo "itri_ua = $&itri_ua"
* squarer loop: voltage, then current (plots ac1, ac2)
alter @vsq_v[acmag] = 1
ac dec 40 1k 10G
alter @vsq_v[acmag] = 0
alter @isq_i[acmag] = 1
ac dec 40 1k 10G
alter @isq_i[acmag] = 0
* expamp loop (plots ac3, ac4)
alter @vex_v[acmag] = 1
ac dec 40 1k 10G
alter @vex_v[acmag] = 0
alter @iex_i[acmag] = 1
ac dec 40 1k 10G

let sq_tv = -ac1.sq_o / ac1.sq_i
let sq_ti = ac2.vsq_v#branch / (1 - ac2.vsq_v#branch)
let ex_tv = -ac3.ex_o / ac3.ex_i
let ex_ti = ac4.vex_v#branch / (1 - ac4.vex_v#branch)
let sq_t = (sq_tv * sq_ti - 1) / (sq_tv + sq_ti + 2)
let ex_t = (ex_tv * ex_ti - 1) / (ex_tv + ex_ti + 2)
let sq_db = db(sq_t)
let sq_ph = cph(sq_t) * 180 / pi
let ex_db = db(ex_t)
let ex_ph = cph(ex_t) * 180 / pi
meas ac sq_ugf when sq_db=0 fall=1
meas ac sq_phx find sq_ph when sq_db=0 fall=1
meas ac ex_ugf when ex_db=0 fall=1
meas ac ex_phx find ex_ph when ex_db=0 fall=1
let pm_sq = 180 + sq_phx
let pm_ex = 180 + ex_phx
echo "pm_crest_sqbuf = $&pm_sq"
echo "pm_crest_expbuf = $&pm_ex"
* one margin per loop for the row
echo "pm_crest_deg = $&pm_sq"
echo "pm_crest_deg = $&pm_ex"
.endc
.end

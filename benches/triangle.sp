* triangle : tri_osc and wincomp on ptat_bias, loaded by the squarer
* ==============================================================================
* triangle.sp : held converter levels, V_M tap, triangle vertices and symmetry
* ==============================================================================
.param hbt_selft=1

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
VDDA   vdda    0  PWL(0 0 1u {vdd})
VDDD   vddd    0  PWL(0 0 1u 1.2)
VENH   enh_s   0  PWL(0 0 2u 0 2.02u {vdd})
RENH   enh_s   enh     1k
VENBH  enbh_s  0  PWL(0 0 1u {vdd} 2u {vdd} 2.02u 0)
RENBH  enbh_s  enbh    1k

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS  vdda 0 enh enbh readyh iun_tri iup_tri iup_sq iun_exp izn_vg izp_vg
+      iun_out iup_out iup_det iup_tim core core vbe vbe ptat_bias

* unused outputs into diode loads like their consumers
XMLEXP iun_exp iun_exp vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLZNV izn_vg  izn_vg  vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLUNO iun_out iun_out vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLZPV izp_vg  izp_vg  0    0    sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLUPO iup_out iup_out 0    0    sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLDET iup_det iup_det 0    0    sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLTIM iup_tim iup_tim 0    0    sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u


* ------------------------------------------------------------------------------
* Hold and release sequence
* ------------------------------------------------------------------------------
* C_T is held from ready to trun. The converter input steps through the taps
* V_H, V_M and V_L for tstep each from tsel, then returns to CP for 1 us.
.param tsel=8u tstep=2u trun=15u tedge=20n

VSEL0  sel0_s  0  PWL(0 0 {tsel} 0 {tsel+tedge} {vdd} {tsel+tstep} {vdd} {tsel+tstep+tedge} 0)
RSEL0  sel0_s  sel0h   1k
VSEL0B sel0b_s 0  PWL(0 0 1u {vdd} {tsel} {vdd} {tsel+tedge} 0 {tsel+tstep} 0 {tsel+tstep+tedge} {vdd})
RSEL0B sel0b_s sel0bh  1k
VSELM  selm_s  0  PWL(0 0 {tsel+tstep} 0 {tsel+tstep+tedge} {vdd} {tsel+2*tstep} {vdd} {tsel+2*tstep+tedge} 0)
RSELM  selm_s  selmh   1k
VSELMB selmb_s 0  PWL(0 0 1u {vdd} {tsel+tstep} {vdd} {tsel+tstep+tedge} 0 {tsel+2*tstep} 0
+                     {tsel+2*tstep+tedge} {vdd})
RSELMB selmb_s selmbh  1k
VSEL1  sel1_s  0  PWL(0 0 {tsel+2*tstep} 0 {tsel+2*tstep+tedge} {vdd} {tsel+3*tstep} {vdd} {tsel+3*tstep+tedge} 0)
RSEL1  sel1_s  sel1h   1k
VSEL1B sel1b_s 0  PWL(0 0 1u {vdd} {tsel+2*tstep} {vdd} {tsel+2*tstep+tedge} 0 {tsel+3*tstep} 0
+                     {tsel+3*tstep+tedge} {vdd})
RSEL1B sel1b_s sel1bh  1k
VRUN   run_s   0  PWL(0 0 {trun} 0 {trun+tedge} {vdd})
RRUN   run_s   runh    1k
VRUNB  runb_s  0  PWL(0 0 1u {vdd} {trun} {vdd} {trun+tedge} 0)
RRUNB  runb_s  runbh   1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* VSUPO and VSUPW carry the supply currents of tri_osc and wincomp alone.
VSUPO  vdda vdda_osc 0
VSUPW  vdda vdda_win 0
XOSC   vdda_osc 0 enh enbh readyh iun_tri iup_tri ct itri vh vl hold chg vbnc
+      tix tix tih tih sel0h sel0bh selmh selmbh sel1h sel1bh runh runbh vm vbn tri_osc
XWIN   vdda_win 0 enh enbh clkh ct vh vl vbn hold chg iup_tri vm wincomp

* ------------------------------------------------------------------------------
* Loads: clock level shifter and squarer
* ------------------------------------------------------------------------------
XCLK   vddd 0 clkh clkl lvl_down
CCLKL  clkl 0 20f

VSENSE itri itri_sq 0
XSQ    vdda 0 enh enbh iup_sq itri_sq isq1 isq2 sqbuf sqbuf squarer
RSQ1   isq1 sq_ret 1k
RSQ2   isq2 sq_ret 1k
* The outputs return to 1.2 V, so their collectors stay out of saturation at
* -40 C. A return at 0.75 V stalled the self-heating model in the output element.
VSQ    sq_ret 0 1.2

* Start from zero with the supplies (uic), because the operating point fails
* on the bias core's npn13G2 with self-heating on.
.option itl4=200
.tran 5n 100u uic
.control
set num_threads=1
save v(readyh) v(clkh) v(vh) v(vm) v(vl) v(xosc.cp) v(xosc.vi) i(vsense) i(vsupo) i(vsupw)
run

* ------------------------------------------------------------------------------
* Held levels, each taken over the last 300 ns of its step and 1 us into it
* ------------------------------------------------------------------------------
* The control block cannot read .param, so these must match the values above.
let tsel = 8u
let tstep = 2u
let trun = 15u
let th0 = tsel + tstep
let thm = tsel + 2*tstep
let th1 = tsel + 3*tstep
let ts0 = th0 - 300n
let tsm = thm - 300n
let ts1 = th1 - 300n
let tq0 = tsel + 1u
let tqm = tsel + tstep + 1u
let tq1 = tsel + 2*tstep + 1u

meas tran tready when v(readyh)=1.5 rise=1
meas tran ih0 avg i(vsense) from=$&ts0 to=$&th0
meas tran ihm avg i(vsense) from=$&tsm to=$&thm
meas tran ih1 avg i(vsense) from=$&ts1 to=$&th1
meas tran iq0 find i(vsense) at=$&tq0
meas tran iqm find i(vsense) at=$&tqm
meas tran iq1 find i(vsense) at=$&tq1
meas tran vhh avg v(vh) from=$&tsm to=$&thm
meas tran vmh avg v(vm) from=$&tsm to=$&thm
meas tran vlh avg v(vl) from=$&tsm to=$&thm

* ------------------------------------------------------------------------------
* Five whole periods from the second clock edge after the release
* ------------------------------------------------------------------------------
meas tran tfirst when v(clkh)=1.5 rise=1 td=$&trun
meas tran t1 when v(clkh)=1.5 rise=2 td=$&trun
meas tran t6 when v(clkh)=1.5 rise=7 td=$&trun
meas tran tdown5 when v(clkh)=1.5 fall=5 td=$&t1

meas tran vcmax max v(xosc.cp) from=$&t1 to=$&t6
meas tran vcmin min v(xosc.cp) from=$&t1 to=$&t6
meas tran vhavg avg v(vh) from=$&t1 to=$&t6
meas tran vlavg avg v(vl) from=$&t1 to=$&t6
meas tran vhmin min v(vh) from=$&t1 to=$&t6
meas tran vlmin min v(vl) from=$&t1 to=$&t6
meas tran itmax max i(vsense) from=$&t1 to=$&t6
meas tran itmin min i(vsense) from=$&t1 to=$&t6
meas tran isupo avg i(vsupo) from=$&t1 to=$&t6
meas tran isupw avg i(vsupw) from=$&t1 to=$&t6

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ip = ih1 - ih0
let ip_ua = 1e6*ip
let itri_hold0_na = 1e9*ih0
let hold_mid_pct = 100*(ihm - (ih0 + ih1)/2)/ip
let hold_settle_pct = 100*max(max(abs(iq0 - ih0), abs(iqm - ihm)), abs(iq1 - ih1))/ip
let vm_error_pct = 100*(vmh - (vhh + vlh)/2)/(vhh - vlh)
let hold_us = 1e6*(trun - tready)

let tper = (t6 - t1)/5
let dv = vhavg - vlavg
let slope = 2*dv/tper
let freq_khz = 1e-3/tper
let tri_bottom_pct = 100*itmin/ip
let tri_top_pct = 100*(itmax/ip - 1)
let tri_window_pct = 100*((itmax - itmin)/ip - 1)
let itri_min_na = 1e9*itmin
let itri_max_ua = 1e6*itmax
let top_ns = 1e9*(vcmax - vhavg)/slope
let bottom_ns = 1e9*(vlavg - vcmin)/slope
let turnaround_ns = max(abs(top_ns), abs(bottom_ns))
let thigh = tdown5 - t1 - 4*tper
let tri_asym_pct = 100*(2*thigh - tper)/(0.5*tper)
let first_ramp = (tfirst - trun)/(0.5*tper)
let window_mv = 1e3*dv
let glitch_mv = 1e3*max(vhavg - vhmin, vlavg - vlmin)

* Shares of the vertex figures: CP past each threshold, and the current held
* at V_H (converter offset and standing current). The bottom also carries the
* converter's response at the vertex.
let bottom_vertex_pct = 100*(vhavg - vcmax)/dv
let top_vertex_pct = 100*(vlavg - vcmin)/dv
let hold_zero_pct = 100*ih0/ip

let supply_osc_ua = 1e6*isupo
let supply_win_ua = 1e6*isupw
let supply_ua = supply_osc_ua + supply_win_ua
print hold_us ip_ua itri_hold0_na hold_mid_pct hold_settle_pct vm_error_pct
print freq_khz tri_bottom_pct tri_top_pct tri_window_pct itri_min_na itri_max_ua
print turnaround_ns top_ns bottom_ns tri_asym_pct first_ramp window_mv glitch_mv
print bottom_vertex_pct top_vertex_pct hold_zero_pct
print supply_osc_ua supply_win_ua supply_ua
.endc
.end

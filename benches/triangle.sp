* triangle : tri_osc and wincomp on ptat_bias, loaded by the squarer
* ==============================================================================
* triangle.sp : triangle vertices, turnaround, symmetry and frequency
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
+      iun_out iup_out core core ptat_bias

* unused outputs into diode loads like their consumers
XMLEXP iun_exp iun_exp vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLZNV izn_vg  izn_vg  vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLUNO iun_out iun_out vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLZPV izp_vg  izp_vg  0    0    sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLUPO iup_out iup_out 0    0    sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* VSUP carries the supply current of tri_osc and wincomp alone.
VSUP   vdda vdda_tri 0
XOSC   vdda_tri 0 enh enbh readyh iun_tri iup_tri ct itri vh vl hold chg vbnc
+      tix tix tih tih tri_osc
XWIN   vdda_tri 0 enh enbh clkh ct vh vl iup_tri hold chg vbnc wincomp

* ------------------------------------------------------------------------------
* Loads: clock level shifter and squarer
* ------------------------------------------------------------------------------
XCLK   vddd 0 clkh clkl lvl_down
CCLKL  clkl 0 20f

VSENSE itri itri_sq 0
XSQ    vdda 0 enh enbh iup_sq itri_sq isq1 isq2 sqbuf sqbuf squarer
RSQ1   isq1 sq_ret 1k
RSQ2   isq2 sq_ret 1k
VSQ    sq_ret 0 0.75

* ------------------------------------------------------------------------------
* R_t replica at the same current for the ideal peak
* ------------------------------------------------------------------------------
VREP   rep_p 0 0.5
XRREP  rep_p rep_m 0 rppd w=1u l=91.6u m=1 b=0
VREPM  rep_m 0 0

* Start from zero with the supplies (uic), because the operating point fails
* on the bias core's npn13G2 with self-heating on.
.option itl4=200
.tran 5n 96u uic
.control
set num_threads=1
save v(readyh) v(clkh) v(chg) v(vh) v(vl) v(xosc.cp) v(xosc.x) v(itri) i(vsense) i(vsup) i(vrepm)
run

* ------------------------------------------------------------------------------
* Five whole periods from the second clock edge after READYH
* ------------------------------------------------------------------------------
meas tran tready when v(readyh)=1.5 rise=1
meas tran tfirst when v(clkh)=1.5 rise=1 td=$&tready
meas tran t1 when v(clkh)=1.5 rise=2 td=$&tready
meas tran t6 when v(clkh)=1.5 rise=7 td=$&tready
meas tran tdown5 when v(clkh)=1.5 fall=5 td=$&t1

meas tran vcmax max v(xosc.cp) from=$&t1 to=$&t6
meas tran vcmin min v(xosc.cp) from=$&t1 to=$&t6
meas tran vhavg avg v(vh) from=$&t1 to=$&t6
meas tran vlavg avg v(vl) from=$&t1 to=$&t6
meas tran vhmin min v(vh) from=$&t1 to=$&t6
meas tran vlmin min v(vl) from=$&t1 to=$&t6
meas tran itmax max i(vsense) from=$&t1 to=$&t6
meas tran itmin min i(vsense) from=$&t1 to=$&t6
meas tran isup avg i(vsup) from=$&t1 to=$&t6
meas tran irep avg i(vrepm) from=$&t1 to=$&t6

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let tper = (t6 - t1)/5
let dv = vhavg - vlavg
let ipeak = dv*abs(irep)/0.5
let slope = 2*dv/tper
let freq_khz = 1e-3/tper
let tri_bottom_pct = 100*itmin/ipeak
let tri_top_pct = 100*(itmax/ipeak - 1)
let itri_min_na = 1e9*itmin
let itri_max_ua = 1e6*itmax
let top_ns = 1e9*(vcmax - vhavg)/slope
let bottom_ns = 1e9*(vlavg - vcmin)/slope
let turnaround_ns = max(abs(top_ns), abs(bottom_ns))
let thigh = tdown5 - t1 - 4*tper
let asym_pct = 100*(2*thigh - tper)/(0.5*tper)
let first_edge_us = 1e6*(tfirst - tready)
let window_mv = 1e3*dv
let glitch_mv = 1e3*max(vhavg - vhmin, vlavg - vlmin)
let supply_ua = 1e6*isup
print freq_khz tri_bottom_pct tri_top_pct itri_min_na itri_max_ua turnaround_ns top_ns bottom_ns
print asym_pct first_edge_us window_mv glitch_mv supply_ua
.endc
.end

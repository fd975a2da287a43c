* triangle : tri_osc and wincomp, triangle vertices and frequency
* ==============================================================================
* triangle.sp : triangle vertices, turnaround and frequency
* ==============================================================================
* Self-heating is off because the npn13G2 stand-in stalls ngspice when I_tri
* reaches zero at the u = 0 vertex.
.param hbt_selft=0

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VENH   enh_s  0  {vdd}
RENH   enh_s  enh    1k
VENBH  enbh_s 0  0
RENBH  enbh_s enbh   1k
VRDY   rdy_s  0  pwl(0 0 5u 0 5.05u {vdd})
RRDY   rdy_s  readyh 1k

* ------------------------------------------------------------------------------
* Bias currents from ptat_bias
* ------------------------------------------------------------------------------
IUN    iun_tri 0       10u
RUN    iun_tri 0       10meg
IUP    vdda    iup_tri 10u
RUP    vdda    iup_tri 10meg

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XOSC vdda 0 enh enbh readyh iun_tri iup_tri ct itri vh vl hold chg vbnc tix tix tih tih tri_osc
XWIN vdda 0 enh enbh clkh ct vh vl iup_tri hold chg vbnc wincomp
CCLK clkh 0 50f

* ------------------------------------------------------------------------------
* Squarer input stand-in
* ------------------------------------------------------------------------------
* squarer.sch is not there yet, so ITRI sees two stacked diode-connected
* arrays of four unit npn13G2.
VSENSE itri itri_ld 0
XQA1 itri_ld itri_ld qmid 0 npn13G2 Nx=1 selft={hbt_selft}
XQA2 itri_ld itri_ld qmid 0 npn13G2 Nx=1 selft={hbt_selft}
XQA3 itri_ld itri_ld qmid 0 npn13G2 Nx=1 selft={hbt_selft}
XQA4 itri_ld itri_ld qmid 0 npn13G2 Nx=1 selft={hbt_selft}
XQB1 qmid qmid 0 0 npn13G2 Nx=1 selft={hbt_selft}
XQB2 qmid qmid 0 0 npn13G2 Nx=1 selft={hbt_selft}
XQB3 qmid qmid 0 0 npn13G2 Nx=1 selft={hbt_selft}
XQB4 qmid qmid 0 0 npn13G2 Nx=1 selft={hbt_selft}

* ------------------------------------------------------------------------------
* R_t replica for the ideal peak
* ------------------------------------------------------------------------------
VREP  rep_p 0 1
XRREP rep_p rep_m 0 rppd w=1u l=96.2u m=1 b=0
VREPM rep_m 0 0

.tran 20n 24u
.control
set num_threads=1
run
meas tran t1 when v(clkh)=1.5 rise=1
meas tran t2 when v(clkh)=1.5 rise=2
meas tran t0 when v(clkh)=1.5 rise=1
meas tran tfirst_us when v(clkh)=1.5 cross=1
meas tran vcmax max v(xosc.cp) from=t1 to=t2
meas tran vcmin min v(xosc.cp) from=t1 to=t2
meas tran vhtop avg v(vh) from=t1 to=t2
meas tran vlavg avg v(vl) from=t1 to=t2
meas tran vhmax max v(vh) from=t1 to=t2
meas tran vlmin min v(vl) from=t1 to=t2
meas tran itmax max i(vsense) from=t1 to=t2
meas tran itmin min i(vsense) from=t1 to=t2
meas tran idd avg i(vdda) from=t1 to=t2
let rt = 1/abs(i(vrep)[0])
let tper = t2 - t1
let freq_khz = 1e-3/tper
let dv = vhtop - vlavg
let slope = 2*(vcmax - vcmin)/tper
let tri_bottom_pct = 100*(vhtop - vcmax)/dv
let tri_top_pct = 100*itmax*rt/dv - 100
let top_ns = 1e9*(vcmax - vhtop)/slope
let bottom_ns = 1e9*(vlavg - vcmin)/slope
let turnaround_ns = 0.5*(abs(top_ns) + abs(bottom_ns) + abs(abs(top_ns) - abs(bottom_ns)))
let first_edge_us = 1e6*(t0 - 5.05e-6)
let half_period_us = 0.5e6*tper
let itri_min_na = 1e9*itmin
let itri_max_ua = 1e6*itmax
let supply_ua = -1e6*idd
let window_mv = 1e3*dv
let glitch_mv = 1e3*max(vhmax - vhtop, vlavg - vlmin)
print freq_khz tri_bottom_pct tri_top_pct turnaround_ns top_ns bottom_ns
print first_edge_us half_period_us itri_min_na itri_max_ua window_mv glitch_mv supply_ua
.endc
.end

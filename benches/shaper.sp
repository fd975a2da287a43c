shaper: squarer, expamp, vgmirror and outstage on a bench triangle, into the coil
* ==============================================================================
* shaper.sp : shaping chain on its own bias, loaded by the coil
* ==============================================================================
.param hbt_selft=1

* ------------------------------------------------------------------------------
* Supply and enables
* ------------------------------------------------------------------------------
* The supply is ramped from zero, so the first operating point is the trivial
* one. Enabled at 2 us, down from 170 us to 180 us, then awake again, so the
* V_CE probes also see the wake-up and power-down transitions.
VDD    VDDA    0       PWL(0 0 1u {vdd})
VEN    ENDRV   0       PWL(0 0 2u 0 2.02u {vdd} 170u {vdd} 170.02u 0 180u 0 180.02u {vdd})
VENB   ENBDRV  0       PWL(0 0 1u {vdd} 2u {vdd} 2.02u 0 170u 0 170.02u {vdd} 180u {vdd} 180.02u 0)
RENH   ENDRV   ENH     1k
RENBH  ENBDRV  ENBH    1k

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS  VDDA 0 ENH ENBH READYH IUN_TRI IUP_TRI IUP_SQ IUN_EXP IZN_VG IUP_VG
+      IUN_OUT IUP_OUT IUP_DET IUP_TIM CORE CORE VBE VBE ptat_bias

* calibration bias outputs into the diodes of their idle cells
XMLDET IUP_DET IUP_DET 0       0     sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLTIM IUP_TIM IUP_TIM 0       0     sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
CRDY   READYH  0       20f

* Triangle outputs into the diode loads that tri_osc would present
VLTRI  VDDA    LTRI    0
XMLTRI IUN_TRI IUN_TRI LTRI    LTRI  sg13_hv_pmos w=8u  l=8u  ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLTRN IUP_TRI IUP_TRI 0       0     sg13_hv_nmos w=12u l=12u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ------------------------------------------------------------------------------
* Triangle current into ITRI
* ------------------------------------------------------------------------------
* I_p = I_U R_w / R_t = 2 I_U, taken from the measured I_U of the bias cell.
* U rests at 0.001 for 100 us while the bias settles, rises slowly to 1 from
* 100 us to 140 us as a quasi-static sweep, then runs as a 100 kHz triangle.
* The floor keeps 20 nA in the input diodes, because self-heating stalls the
* simulator at zero collector current.
VU     U       0       PWL(0 0.001 100u 0.001 140u 1 145u 0.001 150u 1 155u 0.001 160u 1 165u 0.001
+                          170u 1 175u 0.001 180u 1 185u 0.001 190u 1 195u 0.001 200u 1 205u 0.001)
RU     U       0       1Meg
BTRI   VDDA    TRIS    I = 2*i(VLTRI)*V(U)
RTRI   TRIS    0       1G
VTRI   TRIS    ITRI    0

* ------------------------------------------------------------------------------
* Shaping chain
* ------------------------------------------------------------------------------
VDSQ   VDDA    VDDSQ   0
VDEXP  VDDA    VDDEXP  0
VDVG   VDDA    VDDVG   0
VDOUT  VDDA    VDDOUT  0

XSQ    VDDSQ  0 ENH ENBH IUP_SQ ITRI SQ1 SQ2 SQBUF SQBUF           squarer
VSQ1   ISQ1    SQ1     0
VSQ2   ISQ2    SQ2     0
XEXP   VDDEXP 0 ENH ENBH IUN_EXP ISQ1 SUME EXPBUF EXPBUF          expamp
VEXP   ISUM    SUME    0
* code 64, mid-scale
XVG    VDDVG  0 ENH ENBH IZN_VG IUP_VG ISQ2 SUMV 0 0 0 0 0 0 VDDA
+      VDDA VDDA VDDA VDDA VDDA VDDA 0                                 vgmirror
VCMP   ISUM    SUMV    0
* replica off, into the detector load
XOUT   VDDOUT 0 ENH ENBH IUN_OUT IUP_OUT ISUM IOUT 0 VDDA IREP        outstage
RREP   IREP    0       20k

* ------------------------------------------------------------------------------
* Coil returned to 1.65 V
* ------------------------------------------------------------------------------
CCOIL  IOUT    0       10p
LCOIL  IOUT    COILM   20u
RCOIL  COILM   COILR   1.257
VCOIL  COILR   0       1.65

* ------------------------------------------------------------------------------
* Largest npn13G2 V_CE of each cell
* ------------------------------------------------------------------------------
BVSQ   VCESQ   0  V = max(max(max(v(ITRI)-v(xsq.stack), v(xsq.stack)), max(v(xsq.c3)-v(xsq.base4), v(ISQ1))),
+                         max(max(v(ISQ2), v(xsq.repl)-v(xsq.repm)), v(xsq.repm)))
BVEXP  VCEEXP  0  V = max(v(xexp.cref), v(xexp.cout))
BVVG   VCEVG   0  V = max(max(max(v(xvg.pbase)-v(ISQ2), v(xvg.cout)-v(ISQ2)), max(v(xvg.pgain)-v(xvg.mtail), v(xvg.pbase)-v(xvg.mtail))),
+                         max(v(xvg.repl)-v(xvg.repm), v(xvg.repm)))
BVCE   VCEMAX  0  V = max(max(v(VCESQ), v(VCEEXP)), v(VCEVG))

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Power-up, quasi-static sweep, three periods, power-down and wake-up
* ------------------------------------------------------------------------------
save all @n.xout.xmd.nsg13_hv_pmos[ids]
tran 100n 210u 0 20n

* Settled currents at u = 0.001
meas tran iu find i(vltri) at=99.9u
meas tran isq_dd find i(vdsq) at=99.9u
meas tran iexp_dd find i(vdexp) at=99.9u
meas tran ivg_dd find i(vdvg) at=99.9u
meas tran iout_dd find i(vdout) at=99.9u
meas tran iu_late find i(vltri) at=169.9u
let iu_ua = iu*1e6
let idd_sq_ua = -isq_dd*1e6
let idd_exp_ua = -iexp_dd*1e6
let idd_vg_ua = -ivg_dd*1e6
let idd_out_ua = -iout_dd*1e6
let idd_chain_ua = idd_sq_ua + idd_exp_ua + idd_vg_ua + idd_out_ua
echo "iu_ua = $&iu_ua"
echo "idd_sq_ua = $&idd_sq_ua"
echo "idd_exp_ua = $&idd_exp_ua"
echo "idd_vg_ua = $&idd_vg_ua"
echo "idd_out_ua = $&idd_out_ua"
echo "idd_chain_ua = $&idd_chain_ua"

* Running triangle, 140 us to 170 us
let isq_one = i(vsq1)
let isq_two = i(vsq2)
meas tran sq1_max max isq_one from=140u to=170u
meas tran sq1_min min isq_one from=140u to=170u
meas tran sq2_max max isq_two from=140u to=170u
meas tran sq2_min min isq_two from=140u to=170u
let half1 = (sq1_max + sq1_min)/2
let half2 = (sq2_max + sq2_min)/2
meas tran t1_rise when isq_one=half1 rise=2 from=140u
meas tran t2_rise when isq_two=half2 rise=2 from=140u
meas tran t1_fall when isq_one=half1 fall=2 from=140u
meas tran t2_fall when isq_two=half2 fall=2 from=140u
let d_rise = abs(t1_rise - t2_rise)*1e9
let d_fall = abs(t1_fall - t2_fall)*1e9
let sq_delay = d_rise
if d_fall > d_rise
  let sq_delay = d_fall
end
echo "sq_delay_ns = $&sq_delay"

* ISUM diode current, read from the outstage diode device
let idiode = abs(@n.xout.xmd.nsg13_hv_pmos[ids])
meas tran isum_min min idiode from=140u to=170u
meas tran isum_max max idiode from=140u to=170u
let trough = isum_min/(10*iu)
echo "trough_margin_ie = $&trough"

let icoil_t = i(vcoil)
meas tran coil_max max icoil_t from=140u to=170u
meas tran coil_min min icoil_t from=140u to=170u
let coil_amp = (coil_max - coil_min)/2*1e6
echo "coil_amp_ua = $&coil_amp"
meas tran v_isq1_min min v(ISQ1) from=140u to=170u
meas tran v_isq2_min min v(ISQ2) from=140u to=170u
meas tran vce_run_v max v(VCEMAX) from=100u to=170u
meas tran vce_max_v max v(VCEMAX) from=0 to=210u

* Quasi-static sweep, 100 us to 140 us on a 100 ns grid
linearize i(vtri) i(vexp) i(vcmp) i(vcoil) i(vsq1)
let itri = i(vtri)[1000,1400]
let iexp = i(vexp)[1000,1400]
let icomp = i(vcmp)[1000,1400]
let icoil = i(vcoil)[1000,1400]
let isqs = i(vsq1)[1000,1400]
* Sliced vectors keep the time scale, so the record is written row by row
echo "itri icoil" > shaper_selft1.txt
let row = 0
while row < length(itri)
  let row_itri = itri[row]
  let row_icoil = icoil[row]
  echo "$&row_itri $&row_icoil" >> shaper_selft1.txt
  let row = row + 1
end
let npoints = length(itri)
let u = itri/itri[npoints-1]
let u2 = u*u

* Core law, the summed current normalised at u = 0
let shape = iexp + icomp - icomp[0]
let y = shape/shape[0]
let u4 = u2*u2
let sum_u4 = mean(u4)
let best_err = 1e9
let best_ep = 0
let best_c = 0
let ep = 0.8
while ep < 1.6
  let base = exp(-ep*u2)
  let c_try = mean((y - base)*u2)/sum_u4
  let err = mean((y - base - c_try*u2)^2)
  if err < best_err
    let best_err = err
    let best_ep = ep
    let best_c = c_try
  end
  let ep = ep + 0.0005
end
echo "ep_core = $&best_ep"
echo "c_core = $&best_c"

* Coil current, scale and offset free
* The mean sink and the pedestal only shift the coil current, so the law is
* fitted as a exp(-E_p u^2) + b u^2 + d and c is b / a.
let yc = icoil*1e6
let yc = yc - mean(yc)
let sq = u2 - mean(u2)
let s_ss = mean(sq*sq)
let best_err = 1e9
let best_a = 1
let ep = 0.8
while ep < 1.6
  let base = exp(-ep*u2)
  let base = base - mean(base)
  let s_ee = mean(base*base)
  let s_es = mean(base*sq)
  let s_ey = mean(base*yc)
  let s_sy = mean(sq*yc)
  let det = s_ee*s_ss - s_es*s_es
  let a_try = (s_ey*s_ss - s_sy*s_es)/det
  let b_try = (s_ee*s_sy - s_es*s_ey)/det
  let err = mean((yc - a_try*base - b_try*sq)^2)
  if err < best_err
    let best_err = err
    let best_ep = ep
    let best_c = b_try/a_try
    let best_a = a_try
  end
  let ep = ep + 0.0005
end
echo "ep_fit = $&best_ep"
echo "c_fit = $&best_c"
let fit_rms = sqrt(best_err)/abs(best_a)
echo "fit_rms = $&fit_rms"

let iexp_0 = iexp[0]*1e6
let iexp_1 = iexp[npoints-1]*1e6
let icomp_1 = icomp[npoints-1]*1e6
let isq_peak = (isqs[npoints-1] - isqs[0])*1e6
let coil_pp = (vecmax(icoil) - vecmin(icoil))*1e6
echo "iexp_u0_ua = $&iexp_0"
echo "iexp_u1_ua = $&iexp_1"
echo "icomp_u1_ua = $&icomp_1"
echo "isq_peak_ua = $&isq_peak"
echo "coil_dc_pp_ua = $&coil_pp"

* ------------------------------------------------------------------------------
* Quasi-static sweep, self-heating off
* ------------------------------------------------------------------------------
alterparam hbt_selft=0
reset
tran 100n 141u 0 20n
linearize i(vtri) i(vcoil)
let itri = i(vtri)[1000,1400]
let icoil = i(vcoil)[1000,1400]
echo "itri icoil" > shaper_selft0.txt
let row = 0
while row < length(itri)
  let row_itri = itri[row]
  let row_icoil = icoil[row]
  echo "$&row_itri $&row_icoil" >> shaper_selft0.txt
  let row = row + 1
end
.endc
.end

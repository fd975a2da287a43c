shaper: squarer, expamp and vgmirror on a bench triangle
* ==============================================================================
* shaper.sp : shaping core driven by a bench triangle
* ==============================================================================
.param hbt_selft=1

* ------------------------------------------------------------------------------
* Supply and enables
* ------------------------------------------------------------------------------
VDD   VDDA  0     {vdd}
RENH  VDDA  ENH   10k
RENBH ENBH  0     10k

* ------------------------------------------------------------------------------
* Bias currents, PTAT I_U and flat I_Z, each through 10 Meg
* ------------------------------------------------------------------------------
* Every bias current scales with 260 ohm / rsh_rppd, as the rppd-defined currents
* of ptat_bias do, so the exponent R_A I_sq / V_T keeps its process tracking.
* Each 10 Meg returns to the typical voltage of its node, so the source gives
* its nominal current there instead of an offset of about 2 %.
.param rscale = {260/rsh_rppd}
VNREF  NREF    0       0.8
VPREF  VDDA    PREF    1.0
BUSQ   VDDA    IUP_SQ  I = 10u*rscale*(temper+273.15)/300.15
RUSQ   IUP_SQ  NREF    10Meg
IZEXP  IZN_EXP 0       {10u*rscale}
RZEXP  IZN_EXP PREF    10Meg
IZNVG  IZN_VG  0       {10u*rscale}
RZNVG  IZN_VG  PREF    10Meg
IZPVG  VDDA    IZP_VG  {10u*rscale}
RZPVG  IZP_VG  NREF    10Meg

* ------------------------------------------------------------------------------
* Triangle current into ITRI
* ------------------------------------------------------------------------------
* U runs 0.001 to 1 and back. The floor keeps 20 nA in the input diodes, because
* self-heating stalls the simulator at zero collector current.
VU     U       0       PWL(0 0.001 5u 1 10u 0.001) r=0
RU     U       0       1Meg
BTRI   VDDA    TRIS    I = 20u*rscale*(temper+273.15)/300.15*V(U)
RTRI   TRIS    0       1G
VTRI   TRIS    ITRI    0

* ------------------------------------------------------------------------------
* Shaping core
* ------------------------------------------------------------------------------
XSQ   VDDA 0 ENH ENBH IUP_SQ ITRI SQ1 SQ2 SQBUF SQBUF squarer
VSQ1  ISQ1  SQ1  0
VSQ2  ISQ2  SQ2  0
XEXP  VDDA 0 ENH ENBH IZN_EXP ISQ1 SUME EXPBUF EXPBUF expamp
VEXP  ISUM  SUME  0
XVG   VDDA 0 ENH ENBH IZN_VG IZP_VG ISQ2 SUMV vgmirror
VCMP  ISUM  SUMV  0

* ------------------------------------------------------------------------------
* ISUM load
* ------------------------------------------------------------------------------
* No outstage schematic yet: a diode-connected hv PMOS of 20u/1u loads ISUM, and a
* bench I_sub of 55.8 uA takes the part that the output mirror would subtract.
VSUM  VDDA  SUMS  0
XMSUM ISUM  ISUM  SUMS  VDDA  sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u
ISUB  VDDA  ISUM  {55.8u*rscale}
RSUB  VDDA  ISUM  10Meg
CSUM  ISUM  0     0.3p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* DC transfer, self-heating on
* ------------------------------------------------------------------------------
dc VU 0.001 1 0.004995
let itri = i(vtri)
let iexp = i(vexp)
let icomp = i(vcmp)
let idiode = i(vsum)
wrdata shaper_selft1.txt itri idiode
let npoints = length(itri)
let u = itri/itri[npoints-1]
let shape = iexp + icomp - icomp[0]
let y = shape/shape[0]
let u2 = u*u
let u4 = u2*u2
let sum_u4 = mean(u4)
let best_err = 1e9
let best_ep = 0
let best_c = 0
let ep = 0.8
while ep < 1.6
  let base = exp(-ep*u2)
  let c_try = mean((y - base)*u2)/sum_u4
  let err = mean((y - base - c_try*u2)^2)*npoints
  if err < best_err
    let best_err = err
    let best_ep = ep
    let best_c = c_try
  end
  let ep = ep + 0.0005
end
echo "ep_fit = $&best_ep"
echo "c_fit = $&best_c"
let fit_rms = sqrt(best_err/npoints)
echo "fit_rms = $&fit_rms"
let iexp_0 = iexp[0]
let iexp_1 = iexp[npoints-1]*1e6
let icomp_1 = icomp[npoints-1]*1e6
let isq_peak = (i(vsq1)[npoints-1] - i(vsq1)[0])*1e6
let iexp_0 = iexp_0*1e6
echo "iexp_u0_ua = $&iexp_0"
echo "iexp_u1_ua = $&iexp_1"
echo "icomp_u1_ua = $&icomp_1"
echo "isq_peak_ua = $&isq_peak"

* ------------------------------------------------------------------------------
* Transient, three periods
* ------------------------------------------------------------------------------
tran 2n 30u 10u
let isq_one = i(vsq1)
let isq_two = i(vsq2)
meas tran sq1_max max isq_one
meas tran sq1_min min isq_one
meas tran sq2_max max isq_two
meas tran sq2_min min isq_two
let half1 = (sq1_max + sq1_min)/2
let half2 = (sq2_max + sq2_min)/2
meas tran t1_rise when isq_one=half1 rise=1
meas tran t2_rise when isq_two=half2 rise=1
meas tran t1_fall when isq_one=half1 fall=1
meas tran t2_fall when isq_two=half2 fall=1
let d_rise = abs(t1_rise - t2_rise)*1e9
let d_fall = abs(t1_fall - t2_fall)*1e9
let sq_delay = d_rise
if d_fall > d_rise
  let sq_delay = d_fall
end
echo "sq_delay_ns = $&sq_delay"
meas tran isum_min min i(vsum) from=10u to=30u
meas tran isum_max max i(vsum) from=10u to=30u
let trough = isum_min/100u
echo "trough_margin_ie = $&trough"
meas tran v_isq1_min min v(ISQ1) from=10u to=30u
meas tran v_isq2_min min v(ISQ2) from=10u to=30u

* ------------------------------------------------------------------------------
* DC transfer, self-heating off
* ------------------------------------------------------------------------------
alterparam hbt_selft=0
reset
dc VU 0.001 1 0.004995
let itri = i(vtri)
let idiode = i(vsum)
wrdata shaper_selft0.txt itri idiode
.endc
.end

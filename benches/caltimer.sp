* caltimer : calibration timer enabled, disabled and enabled again
* ==============================================================================
* caltimer.sp : frequency, duty, start-up and supply current of the timer
* ==============================================================================
.param ton1=3u toff1=13u ton2=19u toff2=24u tend=29u
.csparam vdd_c={vdd}
.csparam ton1_c={ton1}
.csparam toff1_c={toff1}
.csparam ton2_c={ton2}
.csparam toff2_c={toff2}
.csparam tend_c={tend}

* ------------------------------------------------------------------------------
* Supply and PTAT bias
* ------------------------------------------------------------------------------
VDDA   vdda  0        PWL(0 0 1u {vdd})
VSUP   vdda  vdda_tim 0

* I_U = V_T ln(N) / R_1: 10 uA at 27 C through an rppd like the bias core's
BPTAT  ptat  0 V = 0.327 * (temper + 273.15) / 300.15 * min(1, time/1u)
XR1    ptat  ptat_r 0 rppd w=1u l=127u m=1 b=0
VR1    ptat_r 0 0
FBIAS  pbias 0 VR1 1
XMPB   pbias   pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPO   iup_src pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VIUP   iup_src iup_tim 0

* ------------------------------------------------------------------------------
* Controls at VDDA level, through 1 k with 20 ns edges
* ------------------------------------------------------------------------------
* TONH starts the first run, READYH the second.
VWT    wt 0 PWL(0 0 {ton1} 0 {ton1 + 20n} 1 {toff1} 1 {toff1 + 20n} 0 {ton2 - 2u} 0 {ton2 - 2u + 20n} 1
+               {toff2} 1 {toff2 + 20n} 0)
VWR    wr 0 PWL(0 0 2u 0 2.02u 1 {ton2 - 3u} 1 {ton2 - 3u + 20n} 0 {ton2} 0 {ton2 + 20n} 1)
BTON   ton_s  0 V = v(vdda) * v(wt)
BTONB  tonb_s 0 V = v(vdda) * (1 - v(wt))
BRDY   rdy_s  0 V = v(vdda) * v(wr)
RTON   ton_s  tonh   1k
RTONB  tonb_s tonbh  1k
RRDY   rdy_s  readyh 1k

* ------------------------------------------------------------------------------
* Device under test, loaded by lvl_down
* ------------------------------------------------------------------------------
XDUT   vdda_tim 0 tonh tonbh readyh iup_tim calclkh caltimer
VDDD   vddd 0 PWL(0 0 1u {vddd})
XSHIFT vddd 0 calclkh calclkl lvl_down
CCLKL  calclkl 0 20f

.control
set num_threads=1
save v(calclkh) v(calclkl) v(xdut.vc) i(vsup) i(viup)
tran 1n $&tend_c 0 5n

* ------------------------------------------------------------------------------
* Period and duty over ten periods of the first run
* ------------------------------------------------------------------------------
let half = vdd_c/2
meas tran tr3 when v(calclkh)=$&half rise=3
meas tran tr13 when v(calclkh)=$&half rise=13
meas tran tf3 when v(calclkh)=$&half fall=3
let period = (tr13 - tr3)/10
let calclk_mhz = 1e-6/period
let thigh = tf3 - tr3
let calclk_duty_pct = 100*thigh/period

* ------------------------------------------------------------------------------
* First pulse of each run: delay from enable and width
* ------------------------------------------------------------------------------
meas tran tfirst1 when v(calclkh)=$&half rise=1
meas tran tfirstf1 when v(calclkh)=$&half fall=1
meas tran tfirst2 when v(calclkh)=$&half rise=1 td=$&ton2_c
meas tran tfirstf2 when v(calclkh)=$&half fall=1 td=$&ton2_c
let calclk_start1_ns = 1e9*(tfirst1 - ton1_c)
let calclk_start2_ns = 1e9*(tfirst2 - ton2_c)
let first_high_pct = 100*min(tfirstf1 - tfirst1, tfirstf2 - tfirst2)/thigh
let calclk_first_high_pct = first_high_pct
let toffquiet = toff1_c + 100n
meas tran clkoff max v(calclkh) from=$&toffquiet to=$&ton2_c
let calclk_off_max_v = clkoff

* ------------------------------------------------------------------------------
* Supply running and off
* ------------------------------------------------------------------------------
let toffread = toff1_c + 2u
let toffend = toff1_c + 4u
meas tran irun avg i(vsup) from=$&tr3 to=$&tr13
meas tran iuprun avg i(viup) from=$&tr3 to=$&tr13
meas tran ioff avg i(vsup) from=$&toffread to=$&toffend
meas tran iupoff avg i(viup) from=$&toffread to=$&toffend
let toff2read = toff2_c + 2u
meas tran ioff2 avg i(vsup) from=$&toff2read to=$&tend_c
meas tran iupoff2 avg i(viup) from=$&toff2read to=$&tend_c
let timer_supply_ua = 1e6*irun
let timer_bias_ua = 1e6*iuprun
let timer_off_na = 1e9*max(ioff + iupoff, ioff2 + iupoff2)
echo "calclk_mhz = $&calclk_mhz"
echo "calclk_duty_pct = $&calclk_duty_pct"
echo "calclk_start1_ns = $&calclk_start1_ns"
echo "calclk_start2_ns = $&calclk_start2_ns"
echo "calclk_first_high_pct = $&calclk_first_high_pct"
echo "timer_supply_ua = $&timer_supply_ua"
echo "timer_bias_ua = $&timer_bias_ua"
echo "timer_off_na = $&timer_off_na"
echo "calclk_off_max_v = $&calclk_off_max_v"
.endc
.end

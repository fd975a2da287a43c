vgmirror: gain law, c DAC linearity and switching kick on bench currents
* ==============================================================================
* vgmirror.sp : c DAC and gain law of the variable-gain mirror
* ==============================================================================
.param hbt_selft=1

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
VDD    VDDA    0       PWL(0 0 1u {vdd})
VEN    ENDRV   0       PWL(0 0 2u 0 2.02u {vdd})
VENB   ENBDRV  0       PWL(0 0 1u {vdd} 2u {vdd} 2.02u 0)
RENH   ENDRV   ENH     1k
RENBH  ENBDRV  ENBH    1k

* ------------------------------------------------------------------------------
* Bias currents through mirrors like those of ptat_bias
* ------------------------------------------------------------------------------
* The bench currents start with the enable, as those of the bias cell do.
IZREF  VDDA    ZREF    PWL(0 0 2u 0 3u 10u)
XMZD   ZREF    ZREF    0       0     sg13_hv_nmos w=12u l=12u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMZO   IZN_VG  ZREF    0       0     sg13_hv_nmos w=12u l=12u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
IUREF  UREF    0       PWL(0 0 2u 0 3u 10u)
XMUD   UREF    UREF    VDDA    VDDA  sg13_hv_pmos w=8u l=8u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMUO   IUP_VG  UREF    VDDA    VDDA  sg13_hv_pmos w=8u l=8u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* I_sq2 in place of the squarer output element
* ------------------------------------------------------------------------------
* Steps of 2, 20, 60 and 130 uA at code 64, the same at code 0, then 130 uA
* through the code staircase.
ISQ    SQS     0       PWL(0 0 2u 0 3u 2u 10u 2u 10.02u 20u 14u 20u 14.02u 60u 18u 60u 18.02u 130u
+                          26u 130u 26.02u 60u 29u 60u 29.02u 20u 32u 20u 32.02u 2u 35u 2u 35.02u 130u)
RSQ    SQS     0       1Meg
VSQ2   ISQ2    SQS     0

* ------------------------------------------------------------------------------
* ISUM into a PMOS diode like that of outstage
* ------------------------------------------------------------------------------
* The sink stands for I_exp - I_sub, so the diode sits near its running level.
VCMP   SUML    ISUM    0
XMLD   SUML    SUML    VDDA    VDDA  sg13_hv_pmos w=4u l=0.5u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
IEXP   SUML    0       PWL(0 0 2u 0 3u 30u)

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* D6 alone moves the code between 64 and 0 until 42 us. From 42 us the lower
* bits count, so the code climbs from 0 to 127 in steps of 1 us and the MSB
* also toggles with every other bit at 106 us.
VD6    D6DRV   0       PWL(0 0 1u {vdd} 22u {vdd} 22.02u 0 38u 0 38.02u {vdd} 42u {vdd} 42.02u 0
+                          106u 0 106.02u {vdd})
VD6B   D6BDRV  0       PWL(0 0 22u 0 22.02u {vdd} 38u {vdd} 38.02u 0 42u 0 42.02u {vdd} 106u {vdd} 106.02u 0)
VD0    D0DRV   0       PULSE(0 {vdd} 43u 20n 20n 0.98u 2u)
VD1    D1DRV   0       PULSE(0 {vdd} 44u 20n 20n 1.98u 4u)
VD2    D2DRV   0       PULSE(0 {vdd} 46u 20n 20n 3.98u 8u)
VD3    D3DRV   0       PULSE(0 {vdd} 50u 20n 20n 7.98u 16u)
VD4    D4DRV   0       PULSE(0 {vdd} 58u 20n 20n 15.98u 32u)
VD5    D5DRV   0       PULSE(0 {vdd} 74u 20n 20n 31.98u 64u)
VD0B   D0BDRV  0       PULSE({vdd} 0 43u 20n 20n 0.98u 2u)
VD1B   D1BDRV  0       PULSE({vdd} 0 44u 20n 20n 1.98u 4u)
VD2B   D2BDRV  0       PULSE({vdd} 0 46u 20n 20n 3.98u 8u)
VD3B   D3BDRV  0       PULSE({vdd} 0 50u 20n 20n 7.98u 16u)
VD4B   D4BDRV  0       PULSE({vdd} 0 58u 20n 20n 15.98u 32u)
VD5B   D5BDRV  0       PULSE({vdd} 0 74u 20n 20n 31.98u 64u)
* The complements follow VDDA as it ramps, like the outputs of lvl_up.
BD0B   D0BSUP  0       V = v(D0BDRV)*v(VDDA)/{vdd}
BD1B   D1BSUP  0       V = v(D1BDRV)*v(VDDA)/{vdd}
BD2B   D2BSUP  0       V = v(D2BDRV)*v(VDDA)/{vdd}
BD3B   D3BSUP  0       V = v(D3BDRV)*v(VDDA)/{vdd}
BD4B   D4BSUP  0       V = v(D4BDRV)*v(VDDA)/{vdd}
BD5B   D5BSUP  0       V = v(D5BDRV)*v(VDDA)/{vdd}
BD6B   D6BSUP  0       V = v(D6BDRV)*v(VDDA)/{vdd}
RD0    D0DRV   D0H     1k
RD1    D1DRV   D1H     1k
RD2    D2DRV   D2H     1k
RD3    D3DRV   D3H     1k
RD4    D4DRV   D4H     1k
RD5    D5DRV   D5H     1k
RD6    D6DRV   D6H     1k
RD0B   D0BSUP  D0BH    1k
RD1B   D1BSUP  D1BH    1k
RD2B   D2BSUP  D2BH    1k
RD3B   D3BSUP  D3BH    1k
RD4B   D4BSUP  D4BH    1k
RD5B   D5BSUP  D5BH    1k
RD6B   D6BSUP  D6BH    1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
VDUT   VDDA    VDUTS   0
XDUT   VDUTS 0 ENH ENBH IZN_VG IUP_VG ISQ2 ISUM D0H D1H D2H D3H D4H D5H D6H
+      D0BH D1BH D2BH D3BH D4BH D5BH D6BH vgmirror

* Largest npn13G2 V_CE
BVCE   VCEMAX  0  V = max(max(max(v(xdut.pbase)-v(ISQ2), v(xdut.cout)-v(ISQ2)), max(v(xdut.pgain)-v(xdut.mtail), v(xdut.pbase)-v(xdut.mtail))),
+                         max(v(xdut.repl)-v(xdut.repm), v(xdut.repm)))

.control
set num_threads=1
save i(vdut) i(vcmp) i(vsq2) v(IZN_VG) v(VCEMAX)
+    @n.xdut.xmpf.nsg13_hv_pmos[vds] @n.xdut.xmpf.nsg13_hv_pmos[vdss]
+    @n.xdut.xmpd6.nsg13_hv_pmos[vds] @n.xdut.xmpd6.nsg13_hv_pmos[vdss]
+    @n.xdut.xmn2.nsg13_hv_nmos[vds] @n.xdut.xmn2.nsg13_hv_nmos[vdss]
+    @n.xdut.xmn3.nsg13_hv_nmos[ids]
tran 10n 170u 0 50n

* ------------------------------------------------------------------------------
* Headroom and stress over the running part
* ------------------------------------------------------------------------------
let fixed_margin = abs(@n.xdut.xmpf.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpf.nsg13_hv_pmos[vdss])
let msb_margin = abs(@n.xdut.xmpd6.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpd6.nsg13_hv_pmos[vdss])
let tail_margin = abs(@n.xdut.xmn2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmn2.nsg13_hv_nmos[vdss])
meas tran dac_margin_v min fixed_margin from=9u to=170u
meas tran tail_margin_v min tail_margin from=9u to=170u
meas tran msb_dump find msb_margin at=105.9u
meas tran msb_on find msb_margin at=169.9u
let msb_margin_v = min(msb_dump, msb_on)
echo "msb_margin_v = $&msb_margin_v"
meas tran follower_min_ua min @n.xdut.xmn3.nsg13_hv_nmos[ids] from=9u to=170u
meas tran vce_max_v max v(VCEMAX) from=0 to=170u
meas tran line_final find v(IZN_VG) at=9.9u
let line_error = abs(v(IZN_VG) - line_final)
meas tran line_settle when line_error=0.2m fall=last from=2u to=9.9u
let line_settle_us = line_settle*1e6 - 2
echo "line_settle_us = $&line_settle_us"
meas tran idd_pd find i(vdut) at=1.9u
let pd_current_na = idd_pd*1e9
echo "pd_current_na = $&pd_current_na"
let follower_min_ua = follower_min_ua*1e6
echo "follower_min_ua = $&follower_min_ua"

* ------------------------------------------------------------------------------
* Settled gains on a 10 ns grid
* ------------------------------------------------------------------------------
linearize i(vcmp) i(vsq2)
let icomp = i(vcmp)
let gain = i(vcmp)/i(vsq2)
let grid = 10n

* Code 64 and code 0 at each I_sq2
let g64_2 = gain[9.9u/grid]
let g64_20 = gain[13.9u/grid]
let g64_60 = gain[17.9u/grid]
let g64_130 = gain[21.9u/grid]
let g0_130 = gain[25.9u/grid]
let g0_60 = gain[28.9u/grid]
let g0_20 = gain[31.9u/grid]
let g0_2 = gain[34.9u/grid]
let laws = vector(4)
let laws[0] = g64_2
let laws[1] = g64_20
let laws[2] = g64_60
let laws[3] = g64_130
let gain_law_spread = (vecmax(laws) - vecmin(laws))/g64_130
let span_low_2ua = g0_2/g64_2
let span_low_20ua = g0_20/g64_20
let span_low_60ua = g0_60/g64_60
let span_low_130ua = g0_130/g64_130
echo "vg_gain_64 = $&g64_130"
echo "vg_gain_64_2ua = $&g64_2"
echo "vg_gain_64_20ua = $&g64_20"
echo "vg_gain_64_60ua = $&g64_60"
echo "gain_law_spread = $&gain_law_spread"
echo "span_low_2ua = $&span_low_2ua"
echo "span_low_20ua = $&span_low_20ua"
echo "span_low_60ua = $&span_low_60ua"
echo "span_low_130ua = $&span_low_130ua"

* Staircase, code n settled 0.9 us into its step at 130 uA
let stair = vector(128)
let code = 0
while code < 128
  let stair[code] = gain[(42.9u + code*1u)/grid]
  let code = code + 1
end
let lsb = (stair[127] - stair[0])/127
let steps = stair[1,127] - stair[0,126]
let dnl = steps/lsb - 1
let dac_dnl_lsb = vecmax(abs(dnl))
let dac_dnl_max = vecmax(dnl)
let dac_dnl_min = vecmin(dnl)
let dac_span_low = stair[0]/stair[64]
let dac_span_high = stair[127]/stair[64]
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_dnl_max = $&dac_dnl_max"
echo "dac_dnl_min = $&dac_dnl_min"
echo "dac_span_low = $&dac_span_low"
echo "dac_span_high = $&dac_span_high"

* ------------------------------------------------------------------------------
* Kick: error of I_comp from 0.5 us after an MSB toggle to the end of its step
* ------------------------------------------------------------------------------
* The settling time of the 64 to 0 step is the last time it is out by 2e-4 I_E.
let final = icomp[25.9u/grid]
let error = abs(icomp[22u/grid, 25.9u/grid] - final)
let index = length(error) - 1
while index > 0
  if error[index] > 2e-4*120u
    break
  end
  let index = index - 1
end
let msb_settle_ns = index*grid*1e9
echo "msb_settle_ns = $&msb_settle_ns"
let kick_a = vecmax(abs(icomp[22.5u/grid, 25.9u/grid] - final))
let final = icomp[41.9u/grid]
let kick_b = vecmax(abs(icomp[38.5u/grid, 41.9u/grid] - final))
let final = icomp[106.9u/grid]
let kick_c = vecmax(abs(icomp[106.5u/grid, 106.9u/grid] - final))
let kick = kick_a
if kick_b > kick
  let kick = kick_b
end
if kick_c > kick
  let kick = kick_c
end
let dac_kick_ie = kick/120u
let kick_msb_down_ie = kick_a/120u
let kick_msb_up_ie = kick_b/120u
let kick_carry_ie = kick_c/120u
echo "dac_kick_ie = $&dac_kick_ie"
echo "kick_msb_down_ie = $&kick_msb_down_ie"
echo "kick_msb_up_ie = $&kick_msb_up_ie"
echo "kick_carry_ie = $&kick_carry_ie"
.endc
.end

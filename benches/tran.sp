* Ducova whole circuit: held-shape null, then two whole periods
* =============================================================================
* tran.sp : THD, frequency, amplitude, power and V_CE of the running circuit
* =============================================================================
.include ../circuits/ducova.spice
.include trim/wake_seq_held.inc
.csparam scan_c={trim_scan}
.csparam span_c={trim_span}
.include ../build/probes/vce.spice
.param hbt_selft=0
.param vddd=1.2

* DC levels for the operating points, ramps from zero for the transient
Vdda     vdda 0 DC {vdd}  PWL(0 0 1u {vdd})
Vddd     vddd 0 DC {vddd} PWL(0 0 1u {vddd})
Vss      vss  0 0

Ven      en_drive 0 DC {vddd} PWL(0 0 2u 0 2.02u {vddd})
Ren      en_drive en 1k

xdut     vdda vddd vss en valid iout ducova

Cvalid   valid 0 20f

* coil returned to 1.65 V
Ccoil    iout 0 10p
Lcoil    iout coil_mid 20u
Rcoil    coil_mid coil_ret 1.257
Vcoil    coil_ret 0 DC 1.65 PWL(0 0 1u 1.65)

.meas tran vce_max_v max v(vce_max) from=8u to=56u

.control

* ------------------------------------------------------------------------------
* Held-shape null
* ------------------------------------------------------------------------------
* The calibration drives e = f(0) + f(1) - 2 f(0.5) of the held shape to its
* sign change. e is linear in the code, as the DAC is, so it is read on the
* held coil current at two codes and the null is interpolated. The SAR keeps
* a bit while e < 0, so its result is the last code below the null. The
* operating points need the HBTs without self-heating, since the whole
* circuit finds none with it.
dc vtrim_step 0 5 1
let held = i(vcoil)
let e_low = held[0] + held[2] - 2 * held[1]
let e_high = held[5] + held[3] - 2 * held[4]
let null = scan_c + span_c * e_low / (e_low - e_high)
let code = floor(null)
if code < 0
  let code = 0
end
if code > 127
  let code = 127
end
echo "trim_code = $&code"

* ------------------------------------------------------------------------------
* Running circuit at that code
* ------------------------------------------------------------------------------
alterparam trim_code = $&code
alterparam trim_search = 0
alterparam hbt_selft = 1
reset

set wr_singlescale
set wr_vecnames
tran 5n 56u 0 20n
let pwr = v(vdda) * (-i(vdda)) + v(vddd) * (-i(vddd))
wrdata tran.txt i(vcoil) pwr
.endc
.end

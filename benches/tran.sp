* Ducova whole circuit: calibration, then five whole periods after VALID
* =============================================================================
* tran.sp : THD, frequency, amplitude, power and V_CE of the running circuit
* =============================================================================
.include ../circuits/ducova.spice
.include ../circuits/wake_seq_cosim.spice
.include ../build/probes/vce.spice
.param hbt_selft=1
.param vddd=1.2

* supplies ramped from zero, so the first operating point is the trivial one
Vdda     vdda 0 PWL(0 0 1u {vdd})
Vddd     vddd 0 PWL(0 0 1u {vddd})
Vss      vss  0 0

* enable after 2 us, through a driver's impedance
Ven      en_drive 0 PWL(0 0 2u 0 2.02u {vddd})
Ren      en_drive en 1k

xdut     vdda vddd vss en valid iout ducova

* VALID into a logic input
Cvalid   valid 0 20f

* coil returned to 1.65 V
Ccoil    iout 0 10p
Lcoil    iout coil_mid 20u
Rcoil    coil_mid coil_ret 1.257
Vcoil    coil_ret 0 PWL(0 0 1u 1.65)

.meas tran vce_max_v max v(vce_max) from=30u to=115u

.control
set wr_singlescale
set wr_vecnames
tran 5n 115u 0 20n
let pwr = v(vdda) * (-i(vdda)) + v(vddd) * (-i(vddd))
wrdata tran.txt i(vcoil) pwr v(valid)

* code left by the calibration
let last = length(time) - 1
let cal_code = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6
  if v(xdut.xcore.$bit)[last] > 0.6
    let cal_code = cal_code + weight
  end
  let weight = 2 * weight
end
echo "cal_code = $&cal_code"
.endc
.end

* Ducova whole circuit: power-down, wake-up and power-down again
* =============================================================================
* wake.sp : wake-up, VALID and the running figures after the calibration
* =============================================================================
.include ../circuits/ducova.spice
.include ../circuits/wake_seq_cosim.spice
.include ../build/probes/vce.spice
* Self-heating stays on; the pedestal currents keep every HBT conducting.
.param hbt_selft=1
.param vddd=1.2

* supplies ramped from zero, so the first operating point is the trivial one
Vdda     vdda 0 PWL(0 0 1u {vdd})
Vddd     vddd 0 PWL(0 0 1u {vddd})
Vss      vss  0 0

* 4 us down, 62 us up, down again
Ven      en_drive 0 PWL(0 0 4u 0 4.02u {vddd} 66u {vddd} 66.02u 0)
Ren      en_drive en 1k

xdut     vdda vddd vss en valid iout ducova

* VALID into a logic input
Cvalid   valid 0 20f

* coil returned to 1.65 V
Ccoil    iout 0 10p
Lcoil    iout coil_mid 20u
Rcoil    coil_mid coil_ret 1.257
Vcoil    coil_ret 0 PWL(0 0 1u 1.65)

.meas tran vce_max_v max v(vce_max) from=0 to=74u

.control
set wr_singlescale
set wr_vecnames

* The sequencer's bridges make ngspice cut trtol to 1 for the whole circuit,
* which doubles the time points of the calibration. trtol is put back to its
* default, with a 5 ns step limit so that no step lands across a timer edge.
set xtrtol=7
option klu
tran 1n 74u 0 5n
let pwr = v(vdda) * (-i(vdda)) + v(vddd) * (-i(vddd))
wrdata wake.txt i(vcoil) pwr v(valid) v(en) v(vce_max)

* code left by the calibration, read just before EN falls
let cal_code = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6
  meas tran bit_level find v(xdut.xcore.$bit) at=65u
  if bit_level > 0.6
    let cal_code = cal_code + weight
  end
  let weight = 2 * weight
end
echo "cal_code = $&cal_code"
.endc
.end

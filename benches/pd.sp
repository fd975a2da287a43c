* Ducova whole circuit in power-down, sequencer as transistors
* =============================================================================
* pd.sp : supply current of both supplies with EN low
* =============================================================================
.include ../circuits/ducova.spice
.include ../build/gates/wake_seq.spice
* Every HBT sits at zero current here, where self-heating stalls ngspice.
.param hbt_selft=0
.param vddd=1.2

* supplies
Vdda     vdda 0 {vdd}
Vddd     vddd 0 {vddd}
Vss      vss  0 0

* EN held low by its driver
Ven      en_drive 0 0
Ren      en_drive en 1k

xdut     vdda vddd vss en valid iout ducova

* VALID into a logic input
Cvalid   valid 0 20f

* coil returned to 1.65 V
Ccoil    iout 0 10p
Lcoil    iout coil_mid 20u
Rcoil    coil_mid coil_ret 1.257
Vcoil    coil_ret 0 1.65

* The operating point of a parked latch may be metastable, so the current is
* averaged late in a transient.
.control
tran 10n 10u
meas tran idda avg i(vdda) from=5u to=10u
meas tran iddd avg i(vddd) from=5u to=10u
let idd_na = -(idda + iddd) * 1e9
echo "idd_na = $&idd_na"
.endc
.end

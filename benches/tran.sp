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

* supplies
Vdda     vdda 0 DC {vdd}
Vddd     vddd 0 DC {vddd}
Vss      vss  0 0

Ven      en_drive 0 DC {vddd}
Ren      en_drive en 1k

xdut     vdda vddd vss en valid iout ducova

Cvalid   valid 0 20f

* coil returned to 1.65 V
Ccoil    iout 0 10p
Lcoil    iout coil_mid 20u
Rcoil    coil_mid coil_ret 1.257
Vcoil    coil_ret 0 DC 1.65

.meas tran vce_max_v max v(vce_max) from=1u to=25u

* The PTAT core also has a state with no current. The nodeset steers its
* operating points away from it, and let two null searches through that
* stopped without it (design failure 41). The emitter of the core's N side
* sits near V_T ln 8 = 54 mV at every corner.
.nodeset v(xdut.xcore.xbias.eb)=0.055

.control

* ------------------------------------------------------------------------------
* Held-shape null
* ------------------------------------------------------------------------------
* The calibration drives e = f(0) + f(1) - 2 f(0.5) of the held shape to its
* sign change. e is linear in the code, as the DAC is, so it is read on the
* held coil current at two codes and the null is interpolated. The SAR keeps
* a bit while e < 0, so its result is the last code below the null. The
* codes are 64 and 127, since under mismatch the output diode can run out of
* current at the held trough at low codes, which bends e. The search needs
* the HBTs without self-heating, since with the taps switched the whole
* circuit finds no operating point with it (design failure 35). Under
* mismatch a few sweeps stop on a time step too small, and which ones
* changes with every numerical setting tried (design failures 41 and 47).
* A gmin of 5e-13 in place of the default 1e-12 let samples 9 and 24
* through (design failure 51). points is first set in the const plot, so a
* sweep that makes no vector at all also reads as 0 points, and the bench
* then stops before the transient, so no code is read from a partial sweep.
option gmin=5e-13
let points = 0
dc vtrim_step 0 5 1
let held = i(vcoil)
let points = length(held)
if points < 6
  echo "null search stopped after $&points of 6 points"
  quit 1
end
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
* The transient starts from the operating point with C_T held at V_H and
* releases it at 1 us. Starting from the held state excites no ringing of the
* coil tank (11 MHz, Q of about 1100), so the first period after release is
* already settled. KLU would cut the cost of each time point by about a
* fifth, but finds no operating point for five of the mismatch samples, so
* the default solver is kept (design failure 51).
* With a 20 ns step limit the run stops with a time step too small in the
* squarer's Q1a near the triangle bottom at the fast corner.
* The first rising crossing of the coil current comes 3/4 period after the
* release, and one whole period follows, so 25 us covers 75 kHz.
alterparam trim_code = $&code
alterparam trim_search = 0
alterparam trim_release = 1u
alterparam hbt_selft = 1
reset
alter vtrim_run dc = 0

* tend is first set in the const plot, so a run that makes no vector reads
* as stopped at 0 s, and the bench then writes no waveform.
setplot const
let tend = 0
tran 5n 25u 0 10n
let tend = time[length(time) - 1]
if tend < 24.9e-6
  echo "transient stopped at $&tend s"
  quit 1
end

set wr_singlescale
set wr_vecnames
let pwr = v(vdda) * (-i(vdda)) + v(vddd) * (-i(vddd))
wrdata tran.txt i(vcoil) pwr
.endc
.end

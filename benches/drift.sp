* Ducova whole circuit: held-shape null at one temperature, run at the other
* =============================================================================
* drift.sp : THD with the code of the wake-up temperature, running hotter or colder
* =============================================================================
.include ../circuits/ducova.spice
.include trim/wake_seq_held.inc
.csparam scan_c={trim_scan}
.csparam span_c={trim_span}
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

.nodeset v(xdut.xcore.xbias.eb)=0.055

* temperature of the run, read back for the other end of the range
Btemp    temp_sense 0 V = temper
Rtemp    temp_sense 0 1meg

.control

* ------------------------------------------------------------------------------
* Held-shape null at the wake-up temperature
* ------------------------------------------------------------------------------
* The search is that of the tran bench, at the temperature of the run. The
* circuit then runs at the other end of -40 C to 85 C.
* With the default gmin of 1e-12 the sweep stops on a time step too small
* at tt and 85 C, and at ff and -40 C, where 1e-13 lets it through. Each
* point of the sweep needs gmin stepping. With 400 Newton iterations in
* place of 100 and 50 it completes at every corner; with the default limits
* it did not at tt and -40 C (design failure 52).
option gmin=1e-13 itl1=400 itl2=400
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
echo "wake_code = $&code"
echo "wake_null = $&null"
let wake_temp = v(temp_sense)[0]
let run_temp = 85
if wake_temp > 27
  let run_temp = -40
end
echo "wake_temp = $&wake_temp"
echo "run_temp = $&run_temp"

* ------------------------------------------------------------------------------
* Running circuit at the other temperature, code held
* ------------------------------------------------------------------------------
* As in the tran bench, from the held operating point with one whole
* period and the default solver. KLU found no operating point for this
* transient at -40 C with slow transistors.
alterparam trim_code = $&code
alterparam trim_search = 0
alterparam trim_release = 1u
alterparam hbt_selft = 1
reset
option temp = $&run_temp
alter vtrim_run dc = 0

* tend is first set in the const plot, as in the tran bench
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
wrdata drift.txt i(vcoil) pwr
.endc
.end

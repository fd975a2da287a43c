* Ducova whole circuit: held shape and coil current noise at the held-shape null
* =============================================================================
* noise.sp : E_p of the held shape and SNR in 1 kHz to 100 kHz (.noise estimate)
* =============================================================================
* ngspice has no periodic noise analysis, so the SNR is an estimate from
* .noise at three held points of the triangle. The bottom and the peak are
* taken at u = 0.01 and 0.975, since at u = 0 the squarer input carries no
* current and near u = 1 the window comparator sits on its threshold (at the
* slow corner no operating point is found at u = 0.99).
* The code is the held-shape null, found as in the tran bench through the
* sequencer stand-in. Every operating point here has the HBTs without
* self-heating, since with C_T held or the taps switched the whole circuit
* finds none with it (design failure 35).
.include ../circuits/ducova.spice
.include trim/wake_seq_held.inc
.csparam scan_c={trim_scan}
.csparam span_c={trim_span}
.param hbt_selft=0
.param vddd=1.2

* supplies
Vdda     vdda 0 {vdd}
Vddd     vddd 0 {vddd}
Vss      vss  0 0

* enabled, with C_T held through a source and a resistance
Ven      en_drive 0 {vddd}
Ren      en_drive en 1k
Vhold    hold 0 DC {vdd-0.95} AC 1
Rhold    hold ct 1k

xdut     vdda vddd vss en valid iout ct ducova_core

* VALID into a logic input
Cvalid   valid 0 20f

* coil returned to 1.65 V, its current read as 1 V per A
Ccoil    iout 0 10p
Lcoil    iout coil_mid 20u
Rcoil    coil_mid coil_ret 1.257
Vcoil    coil_ret 0 1.65
Hsense   sense 0 Vcoil 1

* keeps the PTAT core out of its state with no current, as in the tran bench
.nodeset v(xdut.xcore.xbias.eb)=0.055

.control
* held-shape null, read as in the tran bench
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
echo "noise_code = $&code"
alterparam trim_code = $&code
alterparam trim_search = 0
reset

* thresholds of this corner from a first operating point
op
let tmp = v(xdut.vh)
set vh = $&tmp
let tmp = v(xdut.vl)
set vl = $&tmp

* held shape over u = 0 to 0.975 in steps of 1/40, the span of the fit; at
* u = 1 the window comparator sits on its threshold and no point is found
let step = ($vl - $vh) / 40
let last = $vh + 39 * step
dc vhold $vh $&last $&step
let u = ($vh - "v-sweep") / ($vh - $vl)
let icoil = i(vcoil)
setscale u
set wr_singlescale
set wr_vecnames
wrdata held.txt icoil

* triangle bottom (u = 0.01)
let level = $vh - 0.01 * ($vh - $vl)
alter vhold dc = level
op
let tmp = i(vcoil)
set bottom = $&tmp
noise v(sense) vhold dec 20 1k 100k 0
let tmp = onoise_total
set noise_bottom = $&tmp

* triangle midpoint (u = 0.5)
let level = $vh - 0.5 * ($vh - $vl)
alter vhold dc = level
op
noise v(sense) vhold dec 20 1k 100k 0
let tmp = onoise_total
set noise_middle = $&tmp

* triangle peak (u = 0.975)
let level = $vh - 0.975 * ($vh - $vl)
alter vhold dc = level
op
let tmp = i(vcoil)
set peak = $&tmp
noise v(sense) vhold dec 20 1k 100k 0
let tmp = onoise_total
set noise_peak = $&tmp

* SNR against the swing between bottom and peak
let amplitude = abs($bottom - $peak) / 2
let snr = 20 * log10(amplitude / sqrt(2) / $noise_bottom)
echo "snr_db = $&snr"
let snr = 20 * log10(amplitude / sqrt(2) / $noise_middle)
echo "snr_db = $&snr"
let snr = 20 * log10(amplitude / sqrt(2) / $noise_peak)
echo "snr_db = $&snr"
let amp_ua = amplitude * 1e6
echo "held_amp_ua = $&amp_ua"
.endc
.end

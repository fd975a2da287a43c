* Ducova whole circuit: coil current noise with C_T held (.noise estimate)
* =============================================================================
* noise.sp : SNR in 1 kHz to 100 kHz at the triangle bottom, midpoint and peak
* =============================================================================
* ngspice has no periodic noise analysis, so the SNR is an estimate from
* .noise at three held points of the triangle. The bottom and the peak are
* taken at u = 0.01 and 0.99, since at u = 0 the squarer input carries no
* current and at u = 1 the window comparator sits on its threshold.
.include ../circuits/ducova.spice
.include ../build/gates/wake_seq.spice
.include ../build/gates/wake_seq_nodeset.spice
.param hbt_selft=1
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

.control
* thresholds of this corner from a first operating point
op
let tmp = v(xdut.vh)
set vh = $&tmp
let tmp = v(xdut.vl)
set vl = $&tmp

* held shape over the whole window, u = 0 to 1 in 40 steps
let step = ($vl - $vh) / 40
dc vhold $vh $vl $&step
let u = ($vh - v-sweep) / ($vh - $vl)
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

* triangle peak (u = 0.99)
let level = $vh - 0.99 * ($vh - $vl)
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

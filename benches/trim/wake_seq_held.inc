* ==============================================================================
* wake_seq_held.inc : sequencer stand-in for the tran bench null search
* ==============================================================================
* Same pins as wake_seq. With trim_search = 1 a DC sweep of the step source
* moves the converter input over the ladder taps at two codes, one change
* per step in the calibration's own order, so each operating point starts
* from the last. With trim_search = 0 the code is trim_code and C_T is
* released at trim_release.

.param trim_search=1 trim_scan=64 trim_span=63 trim_code=64 trim_release=8u
.global trim_step_ctl trim_run_ctl

Vtrim_step  trim_step_ctl  0  DC 0
Vtrim_run   trim_run_ctl   0  DC {1 - trim_search} PWL(0 0 {trim_release} 0 {trim_release + 20n} {1 - trim_search})

.subckt wake_seq sense_0 sense_1 sense_2 sense_3 sense_4
+ drive_0 drive_1 drive_2 drive_3 drive_4 drive_5 drive_6 drive_7 drive_8
+ drive_9 drive_10 drive_11 drive_12 drive_13 drive_14
+ VDDD VSS

* steps 0 to 5: taps 0, 1, 2 at the low code, then 2, 1, 0 at the high code
Btap    tap   VSS  V = {trim_search} > 0.5 ? (v(trim_step_ctl) < 0.5 ? 0 : v(trim_step_ctl) < 1.5 ? 1 :
+                      v(trim_step_ctl) < 3.5 ? 2 : v(trim_step_ctl) < 4.5 ? 1 : 0) : -1
Bcode   code  VSS  V = 0.5 + ({trim_search} > 0.5 ? (v(trim_step_ctl) < 2.5 ? {trim_scan} : {trim_scan + trim_span}) : {trim_code})
Rtap    tap   VSS  1G
Rcode   code  VSS  1G

* code bits
Bc0     drive_1   VSS  V = {vddd} * (floor(v(code) / 1)  - 2 * floor(v(code) / 2))
Bc1     drive_2   VSS  V = {vddd} * (floor(v(code) / 2)  - 2 * floor(v(code) / 4))
Bc2     drive_3   VSS  V = {vddd} * (floor(v(code) / 4)  - 2 * floor(v(code) / 8))
Bc3     drive_4   VSS  V = {vddd} * (floor(v(code) / 8)  - 2 * floor(v(code) / 16))
Bc4     drive_5   VSS  V = {vddd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
Bc5     drive_6   VSS  V = {vddd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
Bc6     drive_7   VSS  V = {vddd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))

* taps u = 0, 0.5 and 1
Bsel0   drive_8   VSS  V = abs(v(tap) - 0) < 0.5 ? {vddd} : 0
Bselm   drive_9   VSS  V = abs(v(tap) - 1) < 0.5 ? {vddd} : 0
Bsel1   drive_10  VSS  V = abs(v(tap) - 2) < 0.5 ? {vddd} : 0

* release of C_T and VALID
Bvalid  drive_0   VSS  V = {vddd} * v(trim_run_ctl)
Brun    drive_14  VSS  V = {vddd} * v(trim_run_ctl)

* comparator, replica output and timer stay off
Vcmp    drive_11  VSS  DC 0
Vcal    drive_12  VSS  DC 0
Vton    drive_13  VSS  DC 0

* sense inputs as loads
Rs0     sense_0   VSS  1G
Rs1     sense_1   VSS  1G
Rs2     sense_2   VSS  1G
Rs3     sense_3   VSS  1G
Rs4     sense_4   VSS  1G
.ends wake_seq

* =============================================================================
* wake_seq_cosim.spice : wake_seq as RTL in Icarus through d_cosim
* =============================================================================
* The RTL is compiled by make into build/rtl/wake_seq.vvp. A bridge with equal
* thresholds gives no unknown state, so an input edge is never counted twice.
* d_cosim takes a vector port most significant bit first. The pins follow the
* order of the gate netlist, sense_0 to sense_4 then drive_0 to drive_14.

.subckt wake_seq sense_0 sense_1 sense_2 sense_3 sense_4
+ drive_0 drive_1 drive_2 drive_3 drive_4 drive_5 drive_6 drive_7 drive_8
+ drive_9 drive_10 drive_11 drive_12 drive_13 drive_14
+ VDDD VSS
.model wake_seq_in  adc_bridge(in_low=0.6 in_high=0.6)
.model wake_seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"]
asample  [sense_4 sense_3 sense_2 sense_1 sense_0] [s4 s3 s2 s1 s0] wake_seq_in
alogic   [s4 s3 s2 s1 s0]
+        [d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] wake_seq_rtl
adrive   [d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+        [a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] wake_seq_out

* output drivers of the size of a standard cell
R0  a0  drive_0  2k
R1  a1  drive_1  2k
R2  a2  drive_2  2k
R3  a3  drive_3  2k
R4  a4  drive_4  2k
R5  a5  drive_5  2k
R6  a6  drive_6  2k
R7  a7  drive_7  2k
R8  a8  drive_8  2k
R9  a9  drive_9  2k
R10 a10 drive_10 2k
R11 a11 drive_11 2k
R12 a12 drive_12 2k
R13 a13 drive_13 2k
R14 a14 drive_14 2k
.ends wake_seq

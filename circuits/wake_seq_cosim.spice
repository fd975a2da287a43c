* =============================================================================
* wake_seq_cosim.spice : wake_seq as RTL in Icarus through d_cosim
* =============================================================================
* The RTL is compiled by make into build/rtl/wake_seq.vvp. A bridge with equal
* thresholds gives no unknown state, so an input edge is never counted twice.

.subckt wake_seq clk en ready valid VDDD VSS
.model wake_seq_in  adc_bridge(in_low=0.6 in_high=0.6)
.model wake_seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"]
asample  [clk en ready] [clk_d en_d ready_d] wake_seq_in
alogic   [clk_d en_d ready_d] [valid_d] wake_seq_rtl
adrive   [valid_d] [valid_a] wake_seq_out
Rdrive   valid_a valid 2k
.ends wake_seq

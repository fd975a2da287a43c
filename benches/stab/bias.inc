* ==============================================================================
* bias.inc : ptat_bias core loop break for the stab bench
* ==============================================================================
Lbias_core  bias_core_o   bias_core_i   1T
Cbias_core  bias_core_i   bias_core_ac  1T
Vbias_core  bias_core_ac  0             DC 0 AC 1

* The core is a positive-feedback loop whose gain stays below unity at every
* frequency, so it has no crossover and no phase margin. Its margin is printed
* as the distance of the loop gain below 0 dB. The real part is used because
* vdb() and vm() in a .meas break the save list in batch runs, and the loop
* phase is near zero where the gain peaks.
.meas ac bias_core_peak  max    v(bias_core_o)
.meas ac gm_bias_core    param='-20*log10(bias_core_peak)'

* V_BE loop of the flat current, inverting, opened at the follower gate
Lbias_vbe   bias_vbe_o    bias_vbe_i    1T
Cbias_vbe   bias_vbe_i    bias_vbe_ac   1T
Vbias_vbe   bias_vbe_ac   0             DC 0 AC 1
Ebias_vbe   bias_vbe_lg   0             bias_vbe_o    0  -1
.meas ac lg_bias_vbe     find v(bias_vbe_lg) at=1
.meas ac ph_bias_vbe     find vp(bias_vbe_lg) when vdb(bias_vbe_lg)=0 fall=1
.meas ac pm_bias_vbe     param='180 + ph_bias_vbe*57.2958'

* =============================================================================
* ducova.spice : Ducova top level, cosine coil driver
* =============================================================================
* The leaf cells come from their xschem netlists. wake_seq comes either from
* wake_seq_cosim.spice (RTL) or from the gate netlist on the kit's cells.
* ducova_core brings out the timing capacitor node CT, so that the noise and
* stability benches can hold it through a source and a resistance.

.subckt ducova VDDA VDDD VSS EN VALID IOUT
xcore        VDDA VDDD VSS EN VALID IOUT CT                              ducova_core
.ends ducova

.subckt ducova_core VDDA VDDD VSS EN VALID IOUT CT

* enable into the analog domain
xshift_en    VDDA VDDD VSS EN ENH ENBH                                   lvl_up

* bias
xbias        VDDA VSS ENH ENBH READYH IUN_TRI IUP_TRI IUP_SQ IUN_EXP
+            IZN_VG IZP_VG IUN_OUT IUP_OUT CORE_LOOP CORE_LOOP           ptat_bias

* triangle
xtri         VDDA VSS ENH ENBH READYH IUN_TRI IUP_TRI CT ITRI VH VL HOLD
+            CHG VBNC VTI_LOOP VTI_LOOP HOLD_LOOP HOLD_LOOP              tri_osc
xcomp        VDDA VSS ENH ENBH CLKH CT VH VL IUP_TRI HOLD CHG VBNC       wincomp

* shaper
xsquare      VDDA VSS ENH ENBH IUP_SQ ITRI ISQ1 ISQ2 SQBUF SQBUF         squarer
xexp         VDDA VSS ENH ENBH IUN_EXP ISQ1 ISUM EXPBUF EXPBUF           expamp
xvgm         VDDA VSS ENH ENBH IZN_VG IZP_VG ISQ2 ISUM                   vgmirror
xout         VDDA VSS ENH ENBH IUN_OUT IUP_OUT ISUM IOUT                 outstage

* sequencing
xshift_clk   VDDD VSS CLKH CLKL                                          lvl_down
xshift_ready VDDD VSS READYH READYL                                      lvl_down
xseq         CLKL EN READYL VALID VDDD VSS                               wake_seq

.ends ducova_core

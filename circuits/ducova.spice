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
xbias        VDDA VSS ENH ENBH READYH IUN_TRI IUP_TRI IUP_SQ IZN_EXP
+            IZN_VG IUP_VG IZN_OUT IZP_OUT IUP_DET IUP_TIM
+            CORE_LOOP CORE_LOOP VBE_LOOP VBE_LOOP                       ptat_bias

* triangle
xtri         VDDA VSS ENH ENBH READYH IUN_TRI IUP_TRI CT ITRI VH VL HOLD
+            CHG VBNC VTI_LOOP VTI_LOOP HOLD_LOOP HOLD_LOOP
+            SEL0H SEL0BH SELMH SELMBH SEL1H SEL1BH RUNH RUNBH VM VBN_TRI tri_osc
xcomp        VDDA VSS ENH ENBH CLKH CT VH VL VBN_TRI HOLD CHG IUP_TRI VM wincomp

* shaper
xsquare      VDDA VSS ENH ENBH IUP_SQ ITRI ISQ1 ISQ2 SQBUF SQBUF         squarer
xexp         VDDA VSS ENH ENBH IZN_EXP ISQ1 ISUM EXPBUF EXPBUF           expamp
xvgm         VDDA VSS ENH ENBH IZN_VG IUP_VG ISQ2 ISUM
+            D0H D1H D2H D3H D4H D5H D6H D0BH D1BH D2BH D3BH D4BH D5BH D6BH vgmirror
xout         VDDA VSS ENH ENBH IZN_OUT IZP_OUT ISUM IOUT CALH CALBH IREP  outstage

* shape calibration
xdet         VDDA VSS CALH CALBH SEL0H SEL0BH SELMH SELMBH SEL1H SEL1BH
+            CMPH CMPBH IUP_DET IREP DECH CALCLKH                        shapedet
xtimer       VDDA VSS TONH TONBH READYH IUP_TIM CALCLKH                  caltimer

* sequencer inputs into 1.2 V
xshift_clk   VDDD VSS CLKH CLKL                                          lvl_down
xshift_calck VDDD VSS CALCLKH CALCLKL                                    lvl_down
xshift_ready VDDD VSS READYH READYL                                      lvl_down
xshift_dec   VDDD VSS DECH DECL                                          lvl_down

* sequencer on a supply that EN cuts, because its cells leak several
* hundred nanoamperes at 85 C
xhead        VDDD VSS EN VDDS VALID                                      seq_header
xseq         CLKL CALCLKL EN READYL DECL
+            VALID C0 C1 C2 C3 C4 C5 C6 SEL0 SELM SEL1 CMP CAL TON RUN
+            VDDS VSS                                                    wake_seq

* sequencer outputs into VDDA
xshift_c0    VDDA VDDD VSS C0   D0H    D0BH                              lvl_up
xshift_c1    VDDA VDDD VSS C1   D1H    D1BH                              lvl_up
xshift_c2    VDDA VDDD VSS C2   D2H    D2BH                              lvl_up
xshift_c3    VDDA VDDD VSS C3   D3H    D3BH                              lvl_up
xshift_c4    VDDA VDDD VSS C4   D4H    D4BH                              lvl_up
xshift_c5    VDDA VDDD VSS C5   D5H    D5BH                              lvl_up
xshift_c6    VDDA VDDD VSS C6   D6H    D6BH                              lvl_up
xshift_sel0  VDDA VDDD VSS SEL0 SEL0H  SEL0BH                            lvl_up
xshift_selm  VDDA VDDD VSS SELM SELMH  SELMBH                            lvl_up
xshift_sel1  VDDA VDDD VSS SEL1 SEL1H  SEL1BH                            lvl_up
xshift_cmp   VDDA VDDD VSS CMP  CMPH   CMPBH                             lvl_up
xshift_cal   VDDA VDDD VSS CAL  CALH   CALBH                             lvl_up
xshift_ton   VDDA VDDD VSS TON  TONH   TONBH                             lvl_up
xshift_run   VDDA VDDD VSS RUN  RUNH   RUNBH                             lvl_up

.ends ducova_core

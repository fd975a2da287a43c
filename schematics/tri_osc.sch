v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tri_osc: current-starved relaxation core on C_T with R_z, switched cascoded 1 uA sources, PMOS-follower V-to-I referred to a buffered V_H} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR l=2u w=4u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IUN_TRI}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IUN_TRI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {ten units, 10 uA reference for 1 uA copies} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNR l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IUP_TRI}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IUP_TRI}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {ten units, 10 uA reference for 1 uA copies} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IUN_TRI}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VBNC}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {unit, 1 uA into cascode diode} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNBC l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VBNC}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBNC}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {W/L 1/8 sets cascode gate one Vdsat up} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VBPC}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IUP_TRI}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {unit, 1 uA into cascode diode} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPBC l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VBPC}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
T {W/L 1/4 leaves Vdsat for MPC} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=PC1}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDDA}
T {unit, copies the local 2 uA diode} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPCC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=PC1}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=PC2}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDDA}
T {cascode, same unit} 2840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=PC2}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=SWP}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=CT}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDDA}
T {switch, small charge injection} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=CT}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=SWN}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=NC2}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {switch, small charge injection} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNCC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=NC2}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=NC1}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {cascode, same unit} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=NC1}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=IUP_TRI}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
T {unit, I_C = I_U/10} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RZ w=1u l=40.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l49 lab=CT}
C {lab_pin.sym} 1600 330 0 0 {name=l50 lab=CP}
T {R_z = 10.6 kohm, lead covers t_d less the X loop lag} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CTM model=cap_cmim w=83.5u l=83.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l51 lab=CP}
C {lab_pin.sym} 2000 330 0 0 {name=l52 lab=VSS}
T {C_T = 10.45 pF, centres f at 97 kHz} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MPHOLD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 270 0 1 {name=l53 lab=CT}
C {lab_pin.sym} 2380 300 0 0 {name=l54 lab=RUN}
C {lab_pin.sym} 2420 330 0 1 {name=l55 lab=VH}
C {lab_pin.sym} 2420 300 0 1 {name=l56 lab=VDDA}
T {wide, pins CT to V_H} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=MNPCT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 270 0 1 {name=l57 lab=CT}
C {lab_pin.sym} 2780 300 0 0 {name=l58 lab=ENBH}
C {lab_pin.sym} 2820 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l60 lab=VSS}
T {park} 2840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNPVH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=VH}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=ENBH}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
T {park} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPHLD0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=READYH}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=HOLD}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=VDDA}
T {logic} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPHLD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=ENH}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=HOLD}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=VDDA}
T {logic} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNHLD0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=hld_s0}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=READYH}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSS}
T {logic, series stack} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNHLD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 570 0 1 {name=l77 lab=HOLD}
C {lab_pin.sym} 1580 600 0 0 {name=l78 lab=ENH}
C {lab_pin.sym} 1620 630 0 1 {name=l79 lab=hld_s0}
C {lab_pin.sym} 1620 600 0 1 {name=l80 lab=VSS}
T {logic, series stack} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNRUN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l81 lab=RUN}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=HOLD}
C {lab_pin.sym} 2020 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l84 lab=VSS}
T {logic} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MPRUN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 570 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 2380 600 0 0 {name=l86 lab=HOLD}
C {lab_pin.sym} 2420 630 0 1 {name=l87 lab=RUN}
C {lab_pin.sym} 2420 600 0 1 {name=l88 lab=VDDA}
T {logic} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MNSWN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 570 0 1 {name=l89 lab=SWN}
C {lab_pin.sym} 2780 600 0 0 {name=l90 lab=CHG}
C {lab_pin.sym} 2820 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l92 lab=VSS}
T {logic} 2840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNSWN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 870 0 1 {name=l93 lab=SWN}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=HOLD}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l96 lab=VSS}
T {logic} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPSWN0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 870 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=CHG}
C {lab_pin.sym} 420 930 0 1 {name=l99 lab=swn_s0}
C {lab_pin.sym} 420 900 0 1 {name=l100 lab=VDDA}
T {logic, series stack} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MPSWN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 870 0 1 {name=l101 lab=swn_s0}
C {lab_pin.sym} 780 900 0 0 {name=l102 lab=HOLD}
C {lab_pin.sym} 820 930 0 1 {name=l103 lab=SWN}
C {lab_pin.sym} 820 900 0 1 {name=l104 lab=VDDA}
T {logic, series stack} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNSWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l105 lab=SWP}
C {lab_pin.sym} 1180 900 0 0 {name=l106 lab=CHG}
C {lab_pin.sym} 1220 930 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l108 lab=VSS}
T {logic} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPSWP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 870 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 1580 900 0 0 {name=l110 lab=CHG}
C {lab_pin.sym} 1620 930 0 1 {name=l111 lab=SWP}
C {lab_pin.sym} 1620 900 0 1 {name=l112 lab=VDDA}
T {logic} 1640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M1A l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l113 lab=O1A}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=X}
C {lab_pin.sym} 2020 930 0 1 {name=l115 lab=T1}
C {lab_pin.sym} 2020 900 0 1 {name=l116 lab=VSS}
T {pair, matched to comparators} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=M1B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 870 0 1 {name=l117 lab=O1}
C {lab_pin.sym} 2380 900 0 0 {name=l118 lab=CP}
C {lab_pin.sym} 2420 930 0 1 {name=l119 lab=T1}
C {lab_pin.sym} 2420 900 0 1 {name=l120 lab=VSS}
T {pair} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=M1T l=2u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 870 0 1 {name=l121 lab=T1}
C {lab_pin.sym} 2780 900 0 0 {name=l122 lab=IUP_TRI}
C {lab_pin.sym} 2820 930 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l124 lab=VSS}
T {eight units, 8 uA tail for bandwidth} 2840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP1A l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=O1A}
C {lab_pin.sym} 20 1230 0 1 {name=l127 lab=O1A}
C {lab_pin.sym} 20 1200 0 1 {name=l128 lab=VDDA}
T {load, two units} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP1B l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 380 1200 0 0 {name=l130 lab=O1A}
C {lab_pin.sym} 420 1230 0 1 {name=l131 lab=O1}
C {lab_pin.sym} 420 1200 0 1 {name=l132 lab=VDDA}
T {load, two units} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MP2 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1170 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 780 1200 0 0 {name=l134 lab=O1}
C {lab_pin.sym} 820 1230 0 1 {name=l135 lab=TIX_O}
C {lab_pin.sym} 820 1200 0 1 {name=l136 lab=VDDA}
T {four loads, 2 uA per unit as MP1B} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MN2 l=2u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l137 lab=TIX_O}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=IUP_TRI}
C {lab_pin.sym} 1220 1230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l140 lab=VSS}
T {eight units, 8 uA} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CC1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l141 lab=CN1}
C {lab_pin.sym} 1600 1230 0 0 {name=l142 lab=O1}
T {Miller 1 pF for 60 deg at u = 1} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RN1 w=1u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l143 lab=TIX_O}
C {lab_pin.sym} 2000 1230 0 0 {name=l144 lab=CN1}
T {30 kohm nulling, LHP zero near 7 MHz} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MPT l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l145 lab=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l146 lab=TIX_I}
C {lab_pin.sym} 2420 1230 0 1 {name=l147 lab=ITRI}
C {lab_pin.sym} 2420 1200 0 1 {name=l148 lab=VDDA}
T {follower, small gate for bandwidth} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RT w=1u l=91.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l149 lab=VH}
C {lab_pin.sym} 2800 1230 0 0 {name=l150 lab=X}
T {R_t = 23.6 kohm, 5 % under half R_w to give I_p = 20 uA at the measured ladder current} 2840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1470 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} -20 1500 0 0 {name=l152 lab=IUN_TRI}
C {lab_pin.sym} 20 1530 0 1 {name=l153 lab=PS1}
C {lab_pin.sym} 20 1500 0 1 {name=l154 lab=VDDA}
T {unit, 1 uA standing current} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MNSC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 1470 0 1 {name=l155 lab=ITRI}
C {lab_pin.sym} 380 1500 0 0 {name=l156 lab=VBNC}
C {lab_pin.sym} 420 1530 0 1 {name=l157 lab=NS1}
C {lab_pin.sym} 420 1500 0 1 {name=l158 lab=VSS}
T {cascode for exact removal} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MNS l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 1470 0 1 {name=l159 lab=NS1}
C {lab_pin.sym} 780 1500 0 0 {name=l160 lab=NSD}
C {lab_pin.sym} 820 1530 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l162 lab=VSS}
T {copy of the replica diode} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RA w=0.5u l=303.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l163 lab=VDDA}
C {lab_pin.sym} 1200 1530 0 0 {name=l164 lab=REFH}
T {175 kohm, V_H 0.7 V below VDDA} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MNRA l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 1470 0 1 {name=l165 lab=REFH}
C {lab_pin.sym} 1580 1500 0 0 {name=l166 lab=IUP_TRI}
C {lab_pin.sym} 1620 1530 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l168 lab=VSS}
T {four units, 4 uA} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=M2A l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 1470 0 1 {name=l169 lab=O2A}
C {lab_pin.sym} 1980 1500 0 0 {name=l170 lab=VH}
C {lab_pin.sym} 2020 1530 0 1 {name=l171 lab=T2}
C {lab_pin.sym} 2020 1500 0 1 {name=l172 lab=VSS}
T {pair} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1500 0 0 {name=M2B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1470 0 1 {name=l173 lab=TIH_O}
C {lab_pin.sym} 2380 1500 0 0 {name=l174 lab=REFH}
C {lab_pin.sym} 2420 1530 0 1 {name=l175 lab=T2}
C {lab_pin.sym} 2420 1500 0 1 {name=l176 lab=VSS}
T {pair} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1500 0 0 {name=M2T l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 1470 0 1 {name=l177 lab=T2}
C {lab_pin.sym} 2780 1500 0 0 {name=l178 lab=IUP_TRI}
C {lab_pin.sym} 2820 1530 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l180 lab=VSS}
T {two units, 2 uA tail} 2840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MP3A l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} -20 1800 0 0 {name=l182 lab=O2A}
C {lab_pin.sym} 20 1830 0 1 {name=l183 lab=O2A}
C {lab_pin.sym} 20 1800 0 1 {name=l184 lab=VDDA}
T {load} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MP3B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1770 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 380 1800 0 0 {name=l186 lab=O2A}
C {lab_pin.sym} 420 1830 0 1 {name=l187 lab=TIH_O}
C {lab_pin.sym} 420 1800 0 1 {name=l188 lab=VDDA}
T {load} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MPH l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 820 1770 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 780 1800 0 0 {name=l190 lab=TIH_I}
C {lab_pin.sym} 820 1830 0 1 {name=l191 lab=VH}
C {lab_pin.sym} 820 1800 0 1 {name=l192 lab=VDDA}
T {drives ladder and R_t, 10 to 31 uA} 840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CC2 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l193 lab=VH}
C {lab_pin.sym} 1200 1830 0 0 {name=l194 lab=TIH_O}
T {Miller 0.5 pF} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MPPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 1770 0 1 {name=l195 lab=VDDA}
C {lab_pin.sym} 1580 1800 0 0 {name=l196 lab=ENH}
C {lab_pin.sym} 1620 1830 0 1 {name=l197 lab=IUN_TRI}
C {lab_pin.sym} 1620 1800 0 1 {name=l198 lab=VDDA}
T {park} 1640 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MNPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1770 0 1 {name=l199 lab=IUP_TRI}
C {lab_pin.sym} 1980 1800 0 0 {name=l200 lab=ENBH}
C {lab_pin.sym} 2020 1830 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=l202 lab=VSS}
T {park} 2040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=MPP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1770 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 2380 1800 0 0 {name=l204 lab=ENH}
C {lab_pin.sym} 2420 1830 0 1 {name=l205 lab=O1}
C {lab_pin.sym} 2420 1800 0 1 {name=l206 lab=VDDA}
T {park} 2440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1800 0 0 {name=MPP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1770 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 2780 1800 0 0 {name=l208 lab=ENH}
C {lab_pin.sym} 2820 1830 0 1 {name=l209 lab=TIX_O}
C {lab_pin.sym} 2820 1800 0 1 {name=l210 lab=VDDA}
T {park} 2840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2070 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} -20 2100 0 0 {name=l212 lab=ENH}
C {lab_pin.sym} 20 2130 0 1 {name=l213 lab=TIH_O}
C {lab_pin.sym} 20 2100 0 1 {name=l214 lab=VDDA}
T {park} 40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l215 lab=CT}
C {lab_pin.sym} 400 2130 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l217 lab=CP}
C {lab_pin.sym} 800 2130 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l219 lab=X}
C {lab_pin.sym} 1200 2130 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l221 lab=ITRI}
C {lab_pin.sym} 1600 2130 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l223 lab=VH}
C {lab_pin.sym} 2000 2130 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l225 lab=O1}
C {lab_pin.sym} 2400 2130 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 2100 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 0 {name=l227 lab=TIX_O}
C {lab_pin.sym} 2800 2130 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l229 lab=TIH_O}
C {lab_pin.sym} 0 2430 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2400 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=l231 lab=REFH}
C {lab_pin.sym} 400 2430 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l233 lab=SWP}
C {lab_pin.sym} 800 2430 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l235 lab=SWN}
C {lab_pin.sym} 1200 2430 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l237 lab=HOLD}
C {lab_pin.sym} 1600 2430 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MPSC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 2670 0 1 {name=l9001 lab=PS1}
C {lab_pin.sym} -20 2700 0 0 {name=l9002 lab=VBPC}
C {lab_pin.sym} 20 2730 0 1 {name=l9003 lab=X}
C {lab_pin.sym} 20 2700 0 1 {name=l9004 lab=VDDA}
T {cascode, X stays below V_H} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2700 0 0 {name=MPS2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 2670 0 1 {name=l9005 lab=VDDA}
C {lab_pin.sym} 380 2700 0 0 {name=l9006 lab=IUN_TRI}
C {lab_pin.sym} 420 2730 0 1 {name=l9007 lab=PS2}
C {lab_pin.sym} 420 2700 0 1 {name=l9008 lab=VDDA}
T {replica of MPS} 440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MPS2C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 2670 0 1 {name=l9009 lab=PS2}
C {lab_pin.sym} 780 2700 0 0 {name=l9010 lab=VBPC}
C {lab_pin.sym} 820 2730 0 1 {name=l9011 lab=NSD}
C {lab_pin.sym} 820 2700 0 1 {name=l9012 lab=VDDA}
T {replica cascode} 840 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=MNSDC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 2670 0 1 {name=l9013 lab=NSD}
C {lab_pin.sym} 1180 2700 0 0 {name=l9014 lab=VBNC}
C {lab_pin.sym} 1220 2730 0 1 {name=l9015 lab=NSD1}
C {lab_pin.sym} 1220 2700 0 1 {name=l9016 lab=VSS}
T {cascode as MNSC} 1240 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2700 0 0 {name=MNSD l=2u w=4.06u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.3804p ad=1.3804p ps=8.8u pd=8.8u}
C {lab_pin.sym} 1620 2670 0 1 {name=l9017 lab=NSD1}
C {lab_pin.sym} 1580 2700 0 0 {name=l9018 lab=NSD}
C {lab_pin.sym} 1620 2730 0 1 {name=l9019 lab=VSS}
C {lab_pin.sym} 1620 2700 0 1 {name=l9020 lab=VSS}
T {1.5 % wide, 15 nA pedestal} 1640 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MNPSD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 2670 0 1 {name=l9021 lab=NSD}
C {lab_pin.sym} 1980 2700 0 0 {name=l9022 lab=ENBH}
C {lab_pin.sym} 2020 2730 0 1 {name=l9023 lab=VSS}
C {lab_pin.sym} 2020 2700 0 1 {name=l9024 lab=VSS}
T {park} 2040 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2700 0 0 {name=CREF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 0 {name=l9001 lab=REFH}
C {lab_pin.sym} 2400 2730 0 0 {name=l9002 lab=VSS}
T {2 pF, 350 ns on the V_H reference} 2440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MNP l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 2970 0 1 {name=l9001 lab=NP1}
C {lab_pin.sym} -20 3000 0 0 {name=l9002 lab=IUP_TRI}
C {lab_pin.sym} 20 3030 0 1 {name=l9003 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l9004 lab=VSS}
T {two units as MNC, 2 uA} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MNPC l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 2970 0 1 {name=l9005 lab=VBP}
C {lab_pin.sym} 380 3000 0 0 {name=l9006 lab=VBNC}
C {lab_pin.sym} 420 3030 0 1 {name=l9007 lab=NP1}
C {lab_pin.sym} 420 3000 0 1 {name=l9008 lab=VSS}
T {cascode as MNCC} 440 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=MPRL l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 2970 0 1 {name=l9009 lab=VDDA}
C {lab_pin.sym} 780 3000 0 0 {name=l9010 lab=VBP}
C {lab_pin.sym} 820 3030 0 1 {name=l9011 lab=PR1}
C {lab_pin.sym} 820 3000 0 1 {name=l9012 lab=VDDA}
T {two units as MPC} 840 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3000 0 0 {name=MPRLC l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 2970 0 1 {name=l9013 lab=PR1}
C {lab_pin.sym} 1180 3000 0 0 {name=l9014 lab=VBPC}
C {lab_pin.sym} 1220 3030 0 1 {name=l9015 lab=VBP}
C {lab_pin.sym} 1220 3000 0 1 {name=l9016 lab=VDDA}
T {cascode as MPCC} 1240 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3000 0 0 {name=MPPBL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 2970 0 1 {name=l9017 lab=VDDA}
C {lab_pin.sym} 1580 3000 0 0 {name=l9018 lab=ENH}
C {lab_pin.sym} 1620 3030 0 1 {name=l9019 lab=VBP}
C {lab_pin.sym} 1620 3000 0 1 {name=l9020 lab=VDDA}
T {park} 1640 3050 0 0 0.2 0.2 {}
T {The charge source copies the discharge reference through a local PMOS diode, so the ramps match without relying on the two bias outputs agreeing.} 0 3100 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ENBH}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=READYH}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=IUN_TRI}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=IUP_TRI}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=CT}
C {opin.sym} -400 20 0 0 {name=p9 lab=ITRI}
C {iopin.sym} -400 60 0 0 {name=p10 lab=VH}
C {iopin.sym} -400 100 0 0 {name=p11 lab=VL}
C {opin.sym} -400 140 0 0 {name=p12 lab=HOLD}
C {ipin.sym} -400 180 0 0 {name=p13 lab=CHG}
C {opin.sym} -400 220 0 0 {name=p14 lab=VBNC}
C {opin.sym} -400 260 0 0 {name=p15 lab=TIX_O}
C {ipin.sym} -400 300 0 0 {name=p16 lab=TIX_I}
C {opin.sym} -400 340 0 0 {name=p17 lab=TIH_O}
C {ipin.sym} -400 380 0 0 {name=p18 lab=TIH_I}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_bias: dVBE core on equal npn13G2 arrays (24 : 24 units) at an 8 : 1 MOS current ratio, flat current I_U + V_BE / R3, start-up, timed ready detector} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ENBH}
C {opin.sym} -400 -140 0 0 {name=p5 lab=READYH}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=IUN_TRI}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=IUP_TRI}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=IUP_SQ}
C {iopin.sym} -400 20 0 0 {name=p9 lab=IZN_EXP}
C {iopin.sym} -400 60 0 0 {name=p10 lab=IZN_VG}
C {iopin.sym} -400 100 0 0 {name=p11 lab=IUP_VG}
C {iopin.sym} -400 140 0 0 {name=p12 lab=IZN_OUT}
C {iopin.sym} -400 180 0 0 {name=p13 lab=IZP_OUT}
C {iopin.sym} -400 220 0 0 {name=p14 lab=IUP_DET}
C {iopin.sym} -400 260 0 0 {name=p15 lab=IUP_TIM}
C {opin.sym} -400 300 0 0 {name=p16 lab=CORE_O}
C {ipin.sym} -400 340 0 0 {name=p17 lab=CORE_I}
C {opin.sym} -400 380 0 0 {name=p18 lab=VBE_O}
C {ipin.sym} -400 420 0 0 {name=p19 lab=VBE_I}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA l=8u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CORE_I}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {8 I_Q = 20 uA into Q1, the 8 : 1 ratio} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MB l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=CORE_O}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=CORE_O}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDA}
T {core diode, I_Q = 2.5 uA for a fast core, 64 um2 keeps ln N within 0.6 %} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MCA l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=NA}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=NA}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=CA}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {diode cascode, V_CE of Q1 near V_BE} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MCB l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=CORE_O}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=CB}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {an eighth of MCA at an eighth of its current, CB = CA} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=CA}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=CA}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {unit of the 24-unit diode at 8 I_Q} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=CA}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=CA}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=CA}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=CA}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=CA}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=CA}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=CA}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=CA}
C {lab_pin.sym} 20 310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 280 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 340 250 0 1 {name=l37 lab=CA}
C {lab_pin.sym} 300 280 0 0 {name=l38 lab=CA}
C {lab_pin.sym} 340 310 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 280 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 280 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 660 250 0 1 {name=l41 lab=CA}
C {lab_pin.sym} 620 280 0 0 {name=l42 lab=CA}
C {lab_pin.sym} 660 310 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 660 280 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 280 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 250 0 1 {name=l45 lab=CA}
C {lab_pin.sym} 940 280 0 0 {name=l46 lab=CA}
C {lab_pin.sym} 980 310 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 280 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 280 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1300 250 0 1 {name=l49 lab=CA}
C {lab_pin.sym} 1260 280 0 0 {name=l50 lab=CA}
C {lab_pin.sym} 1300 310 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1300 280 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 280 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1620 250 0 1 {name=l53 lab=CA}
C {lab_pin.sym} 1580 280 0 0 {name=l54 lab=CA}
C {lab_pin.sym} 1620 310 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 280 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 280 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1940 250 0 1 {name=l57 lab=CA}
C {lab_pin.sym} 1900 280 0 0 {name=l58 lab=CA}
C {lab_pin.sym} 1940 310 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1940 280 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 280 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2260 250 0 1 {name=l61 lab=CA}
C {lab_pin.sym} 2220 280 0 0 {name=l62 lab=CA}
C {lab_pin.sym} 2260 310 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2260 280 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=CA}
C {lab_pin.sym} -20 560 0 0 {name=l66 lab=CA}
C {lab_pin.sym} 20 590 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 560 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 340 530 0 1 {name=l69 lab=CA}
C {lab_pin.sym} 300 560 0 0 {name=l70 lab=CA}
C {lab_pin.sym} 340 590 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 340 560 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 560 0 0 {name=Q1_15 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 660 530 0 1 {name=l73 lab=CA}
C {lab_pin.sym} 620 560 0 0 {name=l74 lab=CA}
C {lab_pin.sym} 660 590 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 660 560 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 560 0 0 {name=Q1_16 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 530 0 1 {name=l77 lab=CA}
C {lab_pin.sym} 940 560 0 0 {name=l78 lab=CA}
C {lab_pin.sym} 980 590 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 980 560 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 560 0 0 {name=Q1_17 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1300 530 0 1 {name=l81 lab=CA}
C {lab_pin.sym} 1260 560 0 0 {name=l82 lab=CA}
C {lab_pin.sym} 1300 590 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 560 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 560 0 0 {name=Q1_18 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1620 530 0 1 {name=l85 lab=CA}
C {lab_pin.sym} 1580 560 0 0 {name=l86 lab=CA}
C {lab_pin.sym} 1620 590 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 560 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 560 0 0 {name=Q1_19 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1940 530 0 1 {name=l89 lab=CA}
C {lab_pin.sym} 1900 560 0 0 {name=l90 lab=CA}
C {lab_pin.sym} 1940 590 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1940 560 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 560 0 0 {name=Q1_20 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2260 530 0 1 {name=l93 lab=CA}
C {lab_pin.sym} 2220 560 0 0 {name=l94 lab=CA}
C {lab_pin.sym} 2260 590 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2260 560 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 840 0 0 {name=Q1_21 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 20 810 0 1 {name=l97 lab=CA}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=CA}
C {lab_pin.sym} 20 870 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 840 0 0 {name=Q1_22 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 340 810 0 1 {name=l101 lab=CA}
C {lab_pin.sym} 300 840 0 0 {name=l102 lab=CA}
C {lab_pin.sym} 340 870 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 340 840 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 840 0 0 {name=Q1_23 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 660 810 0 1 {name=l105 lab=CA}
C {lab_pin.sym} 620 840 0 0 {name=l106 lab=CA}
C {lab_pin.sym} 660 870 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 660 840 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 840 0 0 {name=Q1_24 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 810 0 1 {name=l109 lab=CA}
C {lab_pin.sym} 940 840 0 0 {name=l110 lab=CA}
C {lab_pin.sym} 980 870 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 980 840 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 840 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1300 810 0 1 {name=l113 lab=CB}
C {lab_pin.sym} 1260 840 0 0 {name=l114 lab=CA}
C {lab_pin.sym} 1300 870 0 1 {name=l115 lab=EB}
C {lab_pin.sym} 1300 840 0 1 {name=l116 lab=VSS}
T {unit of the equal array at I_Q, N = 8 by current, ln N within 1.4 %} 1320 880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 840 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1620 810 0 1 {name=l117 lab=CB}
C {lab_pin.sym} 1580 840 0 0 {name=l118 lab=CA}
C {lab_pin.sym} 1620 870 0 1 {name=l119 lab=EB}
C {lab_pin.sym} 1620 840 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 840 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1940 810 0 1 {name=l121 lab=CB}
C {lab_pin.sym} 1900 840 0 0 {name=l122 lab=CA}
C {lab_pin.sym} 1940 870 0 1 {name=l123 lab=EB}
C {lab_pin.sym} 1940 840 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 840 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2260 810 0 1 {name=l125 lab=CB}
C {lab_pin.sym} 2220 840 0 0 {name=l126 lab=CA}
C {lab_pin.sym} 2260 870 0 1 {name=l127 lab=EB}
C {lab_pin.sym} 2260 840 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 20 1090 0 1 {name=l129 lab=CB}
C {lab_pin.sym} -20 1120 0 0 {name=l130 lab=CA}
C {lab_pin.sym} 20 1150 0 1 {name=l131 lab=EB}
C {lab_pin.sym} 20 1120 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1120 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 340 1090 0 1 {name=l133 lab=CB}
C {lab_pin.sym} 300 1120 0 0 {name=l134 lab=CA}
C {lab_pin.sym} 340 1150 0 1 {name=l135 lab=EB}
C {lab_pin.sym} 340 1120 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1120 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 660 1090 0 1 {name=l137 lab=CB}
C {lab_pin.sym} 620 1120 0 0 {name=l138 lab=CA}
C {lab_pin.sym} 660 1150 0 1 {name=l139 lab=EB}
C {lab_pin.sym} 660 1120 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1120 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 1090 0 1 {name=l141 lab=CB}
C {lab_pin.sym} 940 1120 0 0 {name=l142 lab=CA}
C {lab_pin.sym} 980 1150 0 1 {name=l143 lab=EB}
C {lab_pin.sym} 980 1120 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 1120 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1300 1090 0 1 {name=l145 lab=CB}
C {lab_pin.sym} 1260 1120 0 0 {name=l146 lab=CA}
C {lab_pin.sym} 1300 1150 0 1 {name=l147 lab=EB}
C {lab_pin.sym} 1300 1120 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1120 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1620 1090 0 1 {name=l149 lab=CB}
C {lab_pin.sym} 1580 1120 0 0 {name=l150 lab=CA}
C {lab_pin.sym} 1620 1150 0 1 {name=l151 lab=EB}
C {lab_pin.sym} 1620 1120 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1120 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1940 1090 0 1 {name=l153 lab=CB}
C {lab_pin.sym} 1900 1120 0 0 {name=l154 lab=CA}
C {lab_pin.sym} 1940 1150 0 1 {name=l155 lab=EB}
C {lab_pin.sym} 1940 1120 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 1120 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2260 1090 0 1 {name=l157 lab=CB}
C {lab_pin.sym} 2220 1120 0 0 {name=l158 lab=CA}
C {lab_pin.sym} 2260 1150 0 1 {name=l159 lab=EB}
C {lab_pin.sym} 2260 1120 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 20 1370 0 1 {name=l161 lab=CB}
C {lab_pin.sym} -20 1400 0 0 {name=l162 lab=CA}
C {lab_pin.sym} 20 1430 0 1 {name=l163 lab=EB}
C {lab_pin.sym} 20 1400 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1400 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 340 1370 0 1 {name=l165 lab=CB}
C {lab_pin.sym} 300 1400 0 0 {name=l166 lab=CA}
C {lab_pin.sym} 340 1430 0 1 {name=l167 lab=EB}
C {lab_pin.sym} 340 1400 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1400 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 660 1370 0 1 {name=l169 lab=CB}
C {lab_pin.sym} 620 1400 0 0 {name=l170 lab=CA}
C {lab_pin.sym} 660 1430 0 1 {name=l171 lab=EB}
C {lab_pin.sym} 660 1400 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1400 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 1370 0 1 {name=l173 lab=CB}
C {lab_pin.sym} 940 1400 0 0 {name=l174 lab=CA}
C {lab_pin.sym} 980 1430 0 1 {name=l175 lab=EB}
C {lab_pin.sym} 980 1400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 1400 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1300 1370 0 1 {name=l177 lab=CB}
C {lab_pin.sym} 1260 1400 0 0 {name=l178 lab=CA}
C {lab_pin.sym} 1300 1430 0 1 {name=l179 lab=EB}
C {lab_pin.sym} 1300 1400 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1400 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1620 1370 0 1 {name=l181 lab=CB}
C {lab_pin.sym} 1580 1400 0 0 {name=l182 lab=CA}
C {lab_pin.sym} 1620 1430 0 1 {name=l183 lab=EB}
C {lab_pin.sym} 1620 1400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1400 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1940 1370 0 1 {name=l185 lab=CB}
C {lab_pin.sym} 1900 1400 0 0 {name=l186 lab=CA}
C {lab_pin.sym} 1940 1430 0 1 {name=l187 lab=EB}
C {lab_pin.sym} 1940 1400 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 1400 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2260 1370 0 1 {name=l189 lab=CB}
C {lab_pin.sym} 2220 1400 0 0 {name=l190 lab=CA}
C {lab_pin.sym} 2260 1430 0 1 {name=l191 lab=EB}
C {lab_pin.sym} 2260 1400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1680 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 20 1650 0 1 {name=l193 lab=CB}
C {lab_pin.sym} -20 1680 0 0 {name=l194 lab=CA}
C {lab_pin.sym} 20 1710 0 1 {name=l195 lab=EB}
C {lab_pin.sym} 20 1680 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1680 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 340 1650 0 1 {name=l197 lab=CB}
C {lab_pin.sym} 300 1680 0 0 {name=l198 lab=CA}
C {lab_pin.sym} 340 1710 0 1 {name=l199 lab=EB}
C {lab_pin.sym} 340 1680 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1680 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 660 1650 0 1 {name=l201 lab=CB}
C {lab_pin.sym} 620 1680 0 0 {name=l202 lab=CA}
C {lab_pin.sym} 660 1710 0 1 {name=l203 lab=EB}
C {lab_pin.sym} 660 1680 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1680 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 1650 0 1 {name=l205 lab=CB}
C {lab_pin.sym} 940 1680 0 0 {name=l206 lab=CA}
C {lab_pin.sym} 980 1710 0 1 {name=l207 lab=EB}
C {lab_pin.sym} 980 1680 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/rppd.sym} 1280 1680 0 0 {name=R1A w=2e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1650 0 0 {name=l209 lab=EB}
C {lab_pin.sym} 1280 1710 0 0 {name=l210 lab=R1_1}
T {R1 = V_T ln 8 / I_Q, four wide pieces for 0.25 % match} 1320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1680 0 0 {name=R1B w=2e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1650 0 0 {name=l211 lab=R1_1}
C {lab_pin.sym} 1600 1710 0 0 {name=l212 lab=R1_2}
C {sg13g2_pr/rppd.sym} 1920 1680 0 0 {name=R1C w=2e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1650 0 0 {name=l213 lab=R1_2}
C {lab_pin.sym} 1920 1710 0 0 {name=l214 lab=R1_3}
C {sg13g2_pr/rppd.sym} 2240 1680 0 0 {name=R1D w=2e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1650 0 0 {name=l215 lab=R1_3}
C {lab_pin.sym} 2240 1710 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1960 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1930 0 0 {name=l217 lab=CORE_O}
C {lab_pin.sym} 0 1990 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1960 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1930 0 0 {name=l219 lab=NA}
C {lab_pin.sym} 320 1990 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1960 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 640 1930 0 0 {name=l221 lab=CA}
C {lab_pin.sym} 640 1990 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1960 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 960 1930 0 0 {name=l223 lab=CB}
C {lab_pin.sym} 960 1990 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1960 0 0 {name=MU0 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1300 1930 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 1260 1960 0 0 {name=l226 lab=CORE_O}
C {lab_pin.sym} 1300 1990 0 1 {name=l227 lab=NU}
C {lab_pin.sym} 1300 1960 0 1 {name=l228 lab=VDDA}
T {I_U = 4 I_Q, pure PTAT} 1320 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1960 0 0 {name=MNU l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 1620 1930 0 1 {name=l229 lab=NU}
C {lab_pin.sym} 1580 1960 0 0 {name=l230 lab=NU}
C {lab_pin.sym} 1620 1990 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1620 1960 0 1 {name=l232 lab=VSS}
T {I_U diode, 288 um2 for 0.2 % match} 1640 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1960 0 0 {name=MUN1 l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 1940 1930 0 1 {name=l233 lab=IUN_TRI}
C {lab_pin.sym} 1900 1960 0 0 {name=l234 lab=NU}
C {lab_pin.sym} 1940 1990 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1940 1960 0 1 {name=l236 lab=VSS}
T {I_U sink for tri_osc} 1960 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1960 0 0 {name=MNPU l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 2260 1930 0 1 {name=l237 lab=PU}
C {lab_pin.sym} 2220 1960 0 0 {name=l238 lab=NU}
C {lab_pin.sym} 2260 1990 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2260 1960 0 1 {name=l240 lab=VSS}
T {feeds the PMOS I_U diode} 2280 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MPU l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 2210 0 1 {name=l241 lab=VDDA}
C {lab_pin.sym} -20 2240 0 0 {name=l242 lab=PU}
C {lab_pin.sym} 20 2270 0 1 {name=l243 lab=PU}
C {lab_pin.sym} 20 2240 0 1 {name=l244 lab=VDDA}
T {I_U diode, PMOS side} 40 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2240 0 0 {name=MUP1 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 340 2210 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 300 2240 0 0 {name=l246 lab=PU}
C {lab_pin.sym} 340 2270 0 1 {name=l247 lab=IUP_TRI}
C {lab_pin.sym} 340 2240 0 1 {name=l248 lab=VDDA}
T {I_U source for tri_osc} 360 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2240 0 0 {name=MUP2 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 660 2210 0 1 {name=l249 lab=VDDA}
C {lab_pin.sym} 620 2240 0 0 {name=l250 lab=PU}
C {lab_pin.sym} 660 2270 0 1 {name=l251 lab=IUP_SQ}
C {lab_pin.sym} 660 2240 0 1 {name=l252 lab=VDDA}
T {I_U source for the squarer} 680 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2240 0 0 {name=MUP3 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 980 2210 0 1 {name=l253 lab=VDDA}
C {lab_pin.sym} 940 2240 0 0 {name=l254 lab=PU}
C {lab_pin.sym} 980 2270 0 1 {name=l255 lab=IUP_VG}
C {lab_pin.sym} 980 2240 0 1 {name=l256 lab=VDDA}
T {I_U source for I_b of vgmirror} 1000 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2240 0 0 {name=MUP4 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1300 2210 0 1 {name=l257 lab=VDDA}
C {lab_pin.sym} 1260 2240 0 0 {name=l258 lab=PU}
C {lab_pin.sym} 1300 2270 0 1 {name=l259 lab=IUP_DET}
C {lab_pin.sym} 1300 2240 0 1 {name=l260 lab=VDDA}
T {I_U source for shapedet, cut there when idle} 1320 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2240 0 0 {name=MUP5 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1620 2210 0 1 {name=l261 lab=VDDA}
C {lab_pin.sym} 1580 2240 0 0 {name=l262 lab=PU}
C {lab_pin.sym} 1620 2270 0 1 {name=l263 lab=IUP_TIM}
C {lab_pin.sym} 1620 2240 0 1 {name=l264 lab=VDDA}
T {I_U source for caltimer, cut there when idle} 1640 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 2240 0 0 {name=CW5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1920 2210 0 0 {name=l265 lab=PU}
C {lab_pin.sym} 1920 2270 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 2240 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2240 2210 0 0 {name=l267 lab=NU}
C {lab_pin.sym} 2240 2270 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=MZU l=8u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.25p ad=4.25p ps=25.68u pd=25.68u}
C {lab_pin.sym} 20 2490 0 1 {name=l269 lab=VDDA}
C {lab_pin.sym} -20 2520 0 0 {name=l270 lab=CORE_O}
C {lab_pin.sym} 20 2550 0 1 {name=l271 lab=NZ}
C {lab_pin.sym} 20 2520 0 1 {name=l272 lab=VDDA}
T {PTAT share of I_Z, 1.5 I_Q, balances the V_BE slope} 40 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2520 0 0 {name=MP4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 340 2490 0 1 {name=l273 lab=VDDA}
C {lab_pin.sym} 300 2520 0 0 {name=l274 lab=CORE_O}
C {lab_pin.sym} 340 2550 0 1 {name=l275 lab=VBE_O}
C {lab_pin.sym} 340 2520 0 1 {name=l276 lab=VDDA}
T {I_Q into the V_BE element} 360 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2520 0 0 {name=MC4 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 660 2490 0 1 {name=l277 lab=VBE_O}
C {lab_pin.sym} 620 2520 0 0 {name=l278 lab=NA}
C {lab_pin.sym} 660 2550 0 1 {name=l279 lab=C4}
C {lab_pin.sym} 660 2520 0 1 {name=l280 lab=VSS}
T {cascode, V_CE of Q4 near V_BE} 680 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 2520 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 980 2490 0 1 {name=l281 lab=C4}
C {lab_pin.sym} 940 2520 0 0 {name=l282 lab=B4}
C {lab_pin.sym} 980 2550 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 980 2520 0 1 {name=l284 lab=VSS}
T {V_BE element of the CTAT half} 1000 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2520 0 0 {name=MF l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1300 2490 0 1 {name=l285 lab=ZC}
C {lab_pin.sym} 1260 2520 0 0 {name=l286 lab=VBE_I}
C {lab_pin.sym} 1300 2550 0 1 {name=l287 lab=B4}
C {lab_pin.sym} 1300 2520 0 1 {name=l288 lab=VSS}
T {follower, closes the V_BE loop on R3, gate on VBE_I} 1320 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2520 0 0 {name=R3 w=0.5e-6 l=227e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2490 0 0 {name=l289 lab=B4}
C {lab_pin.sym} 1600 2550 0 0 {name=l290 lab=VSS}
T {CTAT share V_BE / R3, about 5.8 uA} 1640 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2520 0 0 {name=CC4 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2490 0 0 {name=l291 lab=VBE_O}
C {lab_pin.sym} 1920 2550 0 0 {name=l292 lab=VSS}
T {dominant pole of the V_BE loop} 1960 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2520 0 0 {name=MPZC l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2260 2490 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 2220 2520 0 0 {name=l294 lab=ZC}
C {lab_pin.sym} 2260 2550 0 1 {name=l295 lab=ZC}
C {lab_pin.sym} 2260 2520 0 1 {name=l296 lab=VDDA}
T {CTAT diode} 2280 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MZC l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 2770 0 1 {name=l297 lab=VDDA}
C {lab_pin.sym} -20 2800 0 0 {name=l298 lab=ZC}
C {lab_pin.sym} 20 2830 0 1 {name=l299 lab=NZ}
C {lab_pin.sym} 20 2800 0 1 {name=l300 lab=VDDA}
T {CTAT half of I_Z} 40 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2800 0 0 {name=MNZ l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 340 2770 0 1 {name=l301 lab=NZ}
C {lab_pin.sym} 300 2800 0 0 {name=l302 lab=NZ}
C {lab_pin.sym} 340 2830 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 340 2800 0 1 {name=l304 lab=VSS}
T {I_Z diode} 360 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2800 0 0 {name=MZN1 l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 660 2770 0 1 {name=l305 lab=IZN_EXP}
C {lab_pin.sym} 620 2800 0 0 {name=l306 lab=NZ}
C {lab_pin.sym} 660 2830 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 660 2800 0 1 {name=l308 lab=VSS}
T {I_Z sink for I_E of expamp} 680 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2800 0 0 {name=MZN2 l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 980 2770 0 1 {name=l309 lab=IZN_VG}
C {lab_pin.sym} 940 2800 0 0 {name=l310 lab=NZ}
C {lab_pin.sym} 980 2830 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 980 2800 0 1 {name=l312 lab=VSS}
T {I_Z sink for I_a of vgmirror} 1000 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2800 0 0 {name=MZN3 l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 1300 2770 0 1 {name=l313 lab=IZN_OUT}
C {lab_pin.sym} 1260 2800 0 0 {name=l314 lab=NZ}
C {lab_pin.sym} 1300 2830 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1300 2800 0 1 {name=l316 lab=VSS}
T {I_Z sink for I_sub of outstage} 1320 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2800 0 0 {name=MZN4 l=12u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 1620 2770 0 1 {name=l317 lab=ZP}
C {lab_pin.sym} 1580 2800 0 0 {name=l318 lab=NZ}
C {lab_pin.sym} 1620 2830 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1620 2800 0 1 {name=l320 lab=VSS}
T {feeds the PMOS I_Z diode} 1640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2800 0 0 {name=MPZP l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1940 2770 0 1 {name=l321 lab=VDDA}
C {lab_pin.sym} 1900 2800 0 0 {name=l322 lab=ZP}
C {lab_pin.sym} 1940 2830 0 1 {name=l323 lab=ZP}
C {lab_pin.sym} 1940 2800 0 1 {name=l324 lab=VDDA}
T {I_Z diode, PMOS side} 1960 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2800 0 0 {name=MZP2 l=8u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2260 2770 0 1 {name=l325 lab=VDDA}
C {lab_pin.sym} 2220 2800 0 0 {name=l326 lab=ZP}
C {lab_pin.sym} 2260 2830 0 1 {name=l327 lab=IZP_OUT}
C {lab_pin.sym} 2260 2800 0 1 {name=l328 lab=VDDA}
T {I_Z source for the outstage mean sink} 2280 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3080 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 3050 0 0 {name=l329 lab=NZ}
C {lab_pin.sym} 0 3110 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 3080 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 3050 0 0 {name=l331 lab=ZC}
C {lab_pin.sym} 320 3110 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 3080 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 3050 0 0 {name=l333 lab=VBE_O}
C {lab_pin.sym} 640 3110 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 3080 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 3050 0 0 {name=l335 lab=ZP}
C {lab_pin.sym} 960 3110 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 3080 0 0 {name=MSP l=60u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1300 3050 0 1 {name=l337 lab=VDDA}
C {lab_pin.sym} 1260 3080 0 0 {name=l338 lab=ENBH}
C {lab_pin.sym} 1300 3110 0 1 {name=l339 lab=SU}
C {lab_pin.sym} 1300 3080 0 1 {name=l340 lab=VDDA}
T {weak pull-up, about 0.3 uA} 1320 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3080 0 0 {name=MSN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 3050 0 1 {name=l341 lab=SU}
C {lab_pin.sym} 1580 3080 0 0 {name=l342 lab=NZ}
C {lab_pin.sym} 1620 3110 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 1620 3080 0 1 {name=l344 lab=VSS}
T {pulls SU low once I_Z flows} 1640 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 3080 0 0 {name=MS l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1940 3050 0 1 {name=l345 lab=CORE_O}
C {lab_pin.sym} 1900 3080 0 0 {name=l346 lab=SU}
C {lab_pin.sym} 1940 3110 0 1 {name=l347 lab=CA}
C {lab_pin.sym} 1940 3080 0 1 {name=l348 lab=VSS}
T {kick into Q1, long so the core does not overshoot} 1960 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 3080 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2260 3050 0 1 {name=l349 lab=SU}
C {lab_pin.sym} 2220 3080 0 0 {name=l350 lab=ENBH}
C {lab_pin.sym} 2260 3110 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2260 3080 0 1 {name=l352 lab=VSS}
T {park} 2280 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l353 lab=SU}
C {lab_pin.sym} 0 3390 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 3360 0 0 {name=MRC l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 340 3330 0 1 {name=l355 lab=VDDA}
C {lab_pin.sym} 300 3360 0 0 {name=l356 lab=CORE_O}
C {lab_pin.sym} 340 3390 0 1 {name=l357 lab=RC}
C {lab_pin.sym} 340 3360 0 1 {name=l358 lab=VDDA}
T {about 0.45 uA charges CRD} 360 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3360 0 0 {name=CRD model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3330 0 0 {name=l359 lab=RC}
C {lab_pin.sym} 640 3390 0 0 {name=l360 lab=VSS}
T {3 pF ready delay} 680 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3360 0 0 {name=MRL l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 980 3330 0 1 {name=l361 lab=VDDA}
C {lab_pin.sym} 940 3360 0 0 {name=l362 lab=CORE_O}
C {lab_pin.sym} 980 3390 0 1 {name=l363 lab=DET}
C {lab_pin.sym} 980 3360 0 1 {name=l364 lab=VDDA}
T {about 0.9 uA load of the detector} 1000 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3360 0 0 {name=MRD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1300 3330 0 1 {name=l365 lab=DET}
C {lab_pin.sym} 1260 3360 0 0 {name=l366 lab=RC}
C {lab_pin.sym} 1300 3390 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 1300 3360 0 1 {name=l368 lab=VSS}
T {trips near V_TH} 1320 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3360 0 0 {name=MRI1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 3330 0 1 {name=l369 lab=RB1}
C {lab_pin.sym} 1580 3360 0 0 {name=l370 lab=DET}
C {lab_pin.sym} 1620 3390 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 1620 3360 0 1 {name=l372 lab=VSS}
T {long, slow DET edge draws little} 1640 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3360 0 0 {name=MRI2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1940 3330 0 1 {name=l373 lab=VDDA}
C {lab_pin.sym} 1900 3360 0 0 {name=l374 lab=DET}
C {lab_pin.sym} 1940 3390 0 1 {name=l375 lab=RB1}
C {lab_pin.sym} 1940 3360 0 1 {name=l376 lab=VDDA}
T {long, as MRI1} 1960 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 3360 0 0 {name=MRI3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2260 3330 0 1 {name=l377 lab=RB2}
C {lab_pin.sym} 2220 3360 0 0 {name=l378 lab=RB1}
C {lab_pin.sym} 2260 3390 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 2260 3360 0 1 {name=l380 lab=VSS}
T {buffer} 2280 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3640 0 0 {name=MRI4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 3610 0 1 {name=l381 lab=VDDA}
C {lab_pin.sym} -20 3640 0 0 {name=l382 lab=RB1}
C {lab_pin.sym} 20 3670 0 1 {name=l383 lab=RB2}
C {lab_pin.sym} 20 3640 0 1 {name=l384 lab=VDDA}
T {buffer} 40 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3640 0 0 {name=MRI5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 340 3610 0 1 {name=l385 lab=READYH}
C {lab_pin.sym} 300 3640 0 0 {name=l386 lab=RB2}
C {lab_pin.sym} 340 3670 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 340 3640 0 1 {name=l388 lab=VSS}
T {drives the routed READYH} 360 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 3640 0 0 {name=MRI6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 660 3610 0 1 {name=l389 lab=VDDA}
C {lab_pin.sym} 620 3640 0 0 {name=l390 lab=RB2}
C {lab_pin.sym} 660 3670 0 1 {name=l391 lab=READYH}
C {lab_pin.sym} 660 3640 0 1 {name=l392 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 960 3640 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 3610 0 0 {name=l393 lab=DET}
C {lab_pin.sym} 960 3670 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 3640 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 0 {name=l395 lab=READYH}
C {lab_pin.sym} 1280 3670 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3640 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 3610 0 1 {name=l397 lab=VDDA}
C {lab_pin.sym} 1580 3640 0 0 {name=l398 lab=ENH}
C {lab_pin.sym} 1620 3670 0 1 {name=l399 lab=CORE_O}
C {lab_pin.sym} 1620 3640 0 1 {name=l400 lab=VDDA}
T {small switches, off while running} 1640 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3640 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1940 3610 0 1 {name=l401 lab=VDDA}
C {lab_pin.sym} 1900 3640 0 0 {name=l402 lab=ENH}
C {lab_pin.sym} 1940 3670 0 1 {name=l403 lab=CORE_I}
C {lab_pin.sym} 1940 3640 0 1 {name=l404 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 3640 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2260 3610 0 1 {name=l405 lab=VDDA}
C {lab_pin.sym} 2220 3640 0 0 {name=l406 lab=ENH}
C {lab_pin.sym} 2260 3670 0 1 {name=l407 lab=PU}
C {lab_pin.sym} 2260 3640 0 1 {name=l408 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3920 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 3890 0 1 {name=l409 lab=VDDA}
C {lab_pin.sym} -20 3920 0 0 {name=l410 lab=ENH}
C {lab_pin.sym} 20 3950 0 1 {name=l411 lab=DET}
C {lab_pin.sym} 20 3920 0 1 {name=l412 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 3920 0 0 {name=MD10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 3890 0 1 {name=l413 lab=VDDA}
C {lab_pin.sym} 300 3920 0 0 {name=l414 lab=ENH}
C {lab_pin.sym} 340 3950 0 1 {name=l415 lab=ZC}
C {lab_pin.sym} 340 3920 0 1 {name=l416 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 3920 0 0 {name=MD11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 660 3890 0 1 {name=l417 lab=VDDA}
C {lab_pin.sym} 620 3920 0 0 {name=l418 lab=ENH}
C {lab_pin.sym} 660 3950 0 1 {name=l419 lab=ZP}
C {lab_pin.sym} 660 3920 0 1 {name=l420 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3920 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 3890 0 1 {name=l421 lab=NA}
C {lab_pin.sym} 940 3920 0 0 {name=l422 lab=ENBH}
C {lab_pin.sym} 980 3950 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 980 3920 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3920 0 0 {name=MD6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1300 3890 0 1 {name=l425 lab=NU}
C {lab_pin.sym} 1260 3920 0 0 {name=l426 lab=ENBH}
C {lab_pin.sym} 1300 3950 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 1300 3920 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3920 0 0 {name=MD7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 3890 0 1 {name=l429 lab=NZ}
C {lab_pin.sym} 1580 3920 0 0 {name=l430 lab=ENBH}
C {lab_pin.sym} 1620 3950 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 1620 3920 0 1 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 3920 0 0 {name=MD8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1940 3890 0 1 {name=l433 lab=VBE_O}
C {lab_pin.sym} 1900 3920 0 0 {name=l434 lab=ENBH}
C {lab_pin.sym} 1940 3950 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 1940 3920 0 1 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 3920 0 0 {name=MD9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2260 3890 0 1 {name=l437 lab=RC}
C {lab_pin.sym} 2220 3920 0 0 {name=l438 lab=ENBH}
C {lab_pin.sym} 2260 3950 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 2260 3920 0 1 {name=l440 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outstage: cascoded hv PMOS diode at ISUM, 36 : 5 cascoded PMOS mirror into IOUT, I_Z-derived I_sub source, cascoded hv NMOS mean sink and a switched 1 : 1 replica into IREP} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ENBH}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=IUN_OUT}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=IUP_OUT}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=ISUM}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=IOUT}
C {ipin.sym} -400 20 0 0 {name=p9 lab=CALH}
C {ipin.sym} -400 60 0 0 {name=p10 lab=CALBH}
C {iopin.sym} -400 100 0 0 {name=p11 lab=IREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MZP l=8u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IUN_OUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IUN_OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {10 uA diode, 5 units of 2 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MZN l=2u w=10u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=IUP_OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IUP_OUT}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {10 uA diode, 5 units of 2 uA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=IUN_OUT}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=IUP_OUT}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MSUB l=8u w=8u ng=1 m=27 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=IUN_OUT}
C {lab_pin.sym} 1300 30 0 1 {name=l15 lab=ISUM}
C {lab_pin.sym} 1300 0 0 1 {name=l16 lab=VDDA}
T {27 units, 54 uA, trough above 0.1 I_E} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MD l=0.5u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ISUM}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=SD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDA}
T {short for speed, 0.2 pF on ISUM with MO} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MCD l=0.5u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1940 -30 0 1 {name=l21 lab=SD}
C {lab_pin.sym} 1900 0 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 1940 30 0 1 {name=l23 lab=ISUM}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=SD}
T {holds MD at the V_SD of MO} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MO l=0.5u w=4u ng=1 m=36 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2260 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 2220 0 0 0 {name=l26 lab=ISUM}
C {lab_pin.sym} 2260 30 0 1 {name=l27 lab=OD}
C {lab_pin.sym} 2260 0 0 1 {name=l28 lab=VDDA}
T {G_o = 36 / 5 = 7.2} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MCO l=0.5u w=8u ng=1 m=36 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 250 0 1 {name=l29 lab=OD}
C {lab_pin.sym} -20 280 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 20 310 0 1 {name=l31 lab=IOUT}
C {lab_pin.sym} 20 280 0 1 {name=l32 lab=OD}
T {bulk on source to save headroom} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 280 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l33 lab=ISUM}
C {lab_pin.sym} 320 310 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 280 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l35 lab=SD}
C {lab_pin.sym} 640 310 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 280 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=l37 lab=OD}
C {lab_pin.sym} 960 310 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 280 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l39 lab=IOUT}
C {lab_pin.sym} 1280 310 0 0 {name=l40 lab=VSS}
T {route to the pad} 1320 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 280 0 0 {name=RBP w=0.5e-6 l=336e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 250 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1600 310 0 0 {name=l42 lab=SBP}
T {175 kohm at 2 uA, the 0.35 V drain margin of MD and MO} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 280 0 0 {name=MBP l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 1940 250 0 1 {name=l43 lab=SBP}
C {lab_pin.sym} 1900 280 0 0 {name=l44 lab=VCP}
C {lab_pin.sym} 1940 310 0 1 {name=l45 lab=VCP}
C {lab_pin.sym} 1940 280 0 1 {name=l46 lab=SBP}
T {replica of one MCD unit at a fifth of its width} 1960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 280 0 0 {name=MBPN l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2260 250 0 1 {name=l47 lab=VCP}
C {lab_pin.sym} 2220 280 0 0 {name=l48 lab=IUP_OUT}
C {lab_pin.sym} 2260 310 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2260 280 0 1 {name=l50 lab=VSS}
T {2 uA} 2280 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l51 lab=VCP}
C {lab_pin.sym} 0 590 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 560 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l53 lab=SBP}
C {lab_pin.sym} 320 590 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 560 0 0 {name=MS l=2u w=10u ng=1 m=87 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 660 530 0 1 {name=l55 lab=SN}
C {lab_pin.sym} 620 560 0 0 {name=l56 lab=IUP_OUT}
C {lab_pin.sym} 660 590 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 660 560 0 1 {name=l58 lab=VSS}
T {17.4 x I_Z = 166 uA, the mean of the mirror output near mid-scale code} 680 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 560 0 0 {name=MCS l=1u w=10u ng=1 m=47 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 980 530 0 1 {name=l59 lab=IOUT}
C {lab_pin.sym} 940 560 0 0 {name=l60 lab=VCN}
C {lab_pin.sym} 980 590 0 1 {name=l61 lab=SN}
C {lab_pin.sym} 980 560 0 1 {name=l62 lab=VSS}
T {cascode, 4 uA per unit} 1000 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 560 0 0 {name=MBNP l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1300 530 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1260 560 0 0 {name=l64 lab=IUN_OUT}
C {lab_pin.sym} 1300 590 0 1 {name=l65 lab=VCN}
C {lab_pin.sym} 1300 560 0 1 {name=l66 lab=VDDA}
T {1 uA, half a unit} 1320 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 560 0 0 {name=MBN l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 530 0 1 {name=l67 lab=VCN}
C {lab_pin.sym} 1580 560 0 0 {name=l68 lab=VCN}
C {lab_pin.sym} 1620 590 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1620 560 0 1 {name=l70 lab=VSS}
T {long, sets V_DS of MS near 0.45 V at 1 uA} 1640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 560 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 530 0 0 {name=l71 lab=SN}
C {lab_pin.sym} 1920 590 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 560 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 530 0 0 {name=l73 lab=VCN}
C {lab_pin.sym} 2240 590 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} -20 840 0 0 {name=l76 lab=ENH}
C {lab_pin.sym} 20 870 0 1 {name=l77 lab=ISUM}
C {lab_pin.sym} 20 840 0 1 {name=l78 lab=VDDA}
T {small switches, off while running} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 840 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 300 840 0 0 {name=l80 lab=ENH}
C {lab_pin.sym} 340 870 0 1 {name=l81 lab=IUN_OUT}
C {lab_pin.sym} 340 840 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 840 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 660 810 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 620 840 0 0 {name=l84 lab=ENH}
C {lab_pin.sym} 660 870 0 1 {name=l85 lab=VCP}
C {lab_pin.sym} 660 840 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 840 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 810 0 1 {name=l87 lab=IUP_OUT}
C {lab_pin.sym} 940 840 0 0 {name=l88 lab=ENBH}
C {lab_pin.sym} 980 870 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 980 840 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 840 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1300 810 0 1 {name=l91 lab=VCN}
C {lab_pin.sym} 1260 840 0 0 {name=l92 lab=ENBH}
C {lab_pin.sym} 1300 870 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1300 840 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MR l=0.5u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1090 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} -20 1120 0 0 {name=l96 lab=ISUM}
C {lab_pin.sym} 20 1150 0 1 {name=l97 lab=RD}
C {lab_pin.sym} 20 1120 0 1 {name=l98 lab=VDDA}
T {replica of MD, 1 : 1} 40 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1120 0 0 {name=MCR l=0.5u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 340 1090 0 1 {name=l99 lab=RD}
C {lab_pin.sym} 300 1120 0 0 {name=l100 lab=VCR}
C {lab_pin.sym} 340 1150 0 1 {name=l101 lab=IREP}
C {lab_pin.sym} 340 1120 0 1 {name=l102 lab=RD}
T {cascode as MCD and MCO, so IREP follows the coil} 360 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1120 0 0 {name=MBR l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 660 1090 0 1 {name=l103 lab=SBR}
C {lab_pin.sym} 620 1120 0 0 {name=l104 lab=VCR}
C {lab_pin.sym} 660 1150 0 1 {name=l105 lab=VCR}
C {lab_pin.sym} 660 1120 0 1 {name=l106 lab=SBR}
T {copy of the VCP bias, own line} 680 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1120 0 0 {name=MNBR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 980 1090 0 1 {name=l107 lab=BR}
C {lab_pin.sym} 940 1120 0 0 {name=l108 lab=GB}
C {lab_pin.sym} 980 1150 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 980 1120 0 1 {name=l110 lab=VSS}
T {2 uA} 1000 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1120 0 0 {name=MNCR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1300 1090 0 1 {name=l111 lab=VCR}
C {lab_pin.sym} 1260 1120 0 0 {name=l112 lab=CALH}
C {lab_pin.sym} 1300 1150 0 1 {name=l113 lab=BR}
C {lab_pin.sym} 1300 1120 0 1 {name=l114 lab=VSS}
T {bias on only while CALH is high} 1320 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1120 0 0 {name=MPCR l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1090 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1580 1120 0 0 {name=l116 lab=CALH}
C {lab_pin.sym} 1620 1150 0 1 {name=l117 lab=VCR}
C {lab_pin.sym} 1620 1120 0 1 {name=l118 lab=VDDA}
T {weak pull-up, about 1 uA, ramps the replica off in 0.5 us} 1640 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1120 0 0 {name=MNRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1940 1090 0 1 {name=l119 lab=IREP}
C {lab_pin.sym} 1900 1120 0 0 {name=l120 lab=CALBH}
C {lab_pin.sym} 1940 1150 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1940 1120 0 1 {name=l122 lab=VSS}
T {holds IREP at VSS while off} 1960 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1120 0 0 {name=MD6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2260 1090 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 2220 1120 0 0 {name=l124 lab=ENH}
C {lab_pin.sym} 2260 1150 0 1 {name=l125 lab=VCR}
C {lab_pin.sym} 2260 1120 0 1 {name=l126 lab=VDDA}
T {parks VCR} 2280 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RBR w=0.5e-6 l=336e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 0 1430 0 0 {name=l128 lab=SBR}
T {as RBP} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1400 0 0 {name=CR model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l129 lab=VDDA}
C {lab_pin.sym} 320 1430 0 0 {name=l130 lab=VCR}
T {VCR slews in about 1 us, so the coil does not ring} 360 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1400 0 0 {name=CG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1370 0 0 {name=l131 lab=GB}
C {lab_pin.sym} 2240 1430 0 0 {name=l132 lab=VSS}
T {with MRG, keeps the switching charge of MNBR off IUP_OUT} 2280 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1400 0 0 {name=MRG l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1940 1370 0 1 {name=l133 lab=IUP_OUT}
C {lab_pin.sym} 1900 1400 0 0 {name=l134 lab=VDDA}
C {lab_pin.sym} 1940 1430 0 1 {name=l135 lab=GB}
C {lab_pin.sym} 1940 1400 0 1 {name=l136 lab=VSS}
T {long, the resistor of the GB filter} 1960 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1400 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l137 lab=RD}
C {lab_pin.sym} 640 1430 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1370 0 0 {name=l139 lab=VCR}
C {lab_pin.sym} 960 1430 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 1400 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l141 lab=SBR}
C {lab_pin.sym} 1280 1430 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1400 0 0 {name=CW14 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 0 {name=l143 lab=IREP}
C {lab_pin.sym} 1600 1430 0 0 {name=l144 lab=VSS}
T {route to shapedet} 1640 1440 0 0 0.2 0.2 {}

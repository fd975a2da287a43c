v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caltimer: MIM capacitor between two rppd thresholds, switched PTAT charge and discharge currents, comparator with switched reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=TONH}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=TONBH}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=READYH}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=IUP_TIM}
C {opin.sym} -400 -60 0 0 {name=p7 lab=CALCLKH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPEN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TONH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {NAND} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPEN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=READYH}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=ENB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {NAND} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNEN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ENB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=TONH}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=NEN}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {NAND, series stack} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNEN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=NEN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=READYH}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {NAND, series stack} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNEN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=EN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {logic} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPEN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=EN}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
T {logic} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=IUP_TIM}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=NB}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {series switch, opens the I_U path} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNB l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {ten units, 1 uA each} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {park} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNPB l=2u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {5 uA into the PMOS diode} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPB l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=PB}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VDDA}
T {five units, 1 uA each} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=PB}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VDDA}
T {park} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPCH l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=CP}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDDA}
T {charge 5 uA} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPCHS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=CP}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=DIS}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=VC}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDDA}
T {switch} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNDCH l=2u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=CN}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {discharge 5 uA} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNDCHS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=VC}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=DIS}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=CN}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {switch} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CTIM model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l65 lab=VC}
C {lab_pin.sym} 1600 630 0 0 {name=l66 lab=VSS}
T {2 pF, half period C R_A} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNCP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l67 lab=VC}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 2020 630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l70 lab=VSS}
T {park} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MNCP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 570 0 1 {name=l71 lab=VC}
C {lab_pin.sym} 2380 600 0 0 {name=l72 lab=TONBH}
C {lab_pin.sym} 2420 630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l74 lab=VSS}
T {park at once on TONH low} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPR l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} -20 900 0 0 {name=l76 lab=PB}
C {lab_pin.sym} 20 930 0 1 {name=l77 lab=VH}
C {lab_pin.sym} 20 900 0 1 {name=l78 lab=VDDA}
T {ladder 5 uA} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RA w=0.5u l=194u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l79 lab=VH}
C {lab_pin.sym} 400 930 0 0 {name=l80 lab=VL}
T {100 kohm, window 0.5 V} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RB w=0.5u l=311u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l81 lab=VL}
C {lab_pin.sym} 800 930 0 0 {name=l82 lab=VSS}
T {160 kohm, V_L 0.8 V} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNRH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l83 lab=REF}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=DISB}
C {lab_pin.sym} 1220 930 0 1 {name=l85 lab=VH}
C {lab_pin.sym} 1220 900 0 1 {name=l86 lab=VSS}
T {reference V_H while charging} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPRH l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 870 0 1 {name=l87 lab=VH}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=DIS}
C {lab_pin.sym} 1620 930 0 1 {name=l89 lab=REF}
C {lab_pin.sym} 1620 900 0 1 {name=l90 lab=VDDA}
T {reference V_H while charging} 1640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNRL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l91 lab=REF}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=DIS}
C {lab_pin.sym} 2020 930 0 1 {name=l93 lab=VL}
C {lab_pin.sym} 2020 900 0 1 {name=l94 lab=VSS}
T {reference V_L while discharging} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MPRL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 870 0 1 {name=l95 lab=VL}
C {lab_pin.sym} 2380 900 0 0 {name=l96 lab=DISB}
C {lab_pin.sym} 2420 930 0 1 {name=l97 lab=REF}
C {lab_pin.sym} 2420 900 0 1 {name=l98 lab=VDDA}
T {reference V_L while discharging} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPTL l=2u w=4u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 20 1230 0 1 {name=l101 lab=TL}
C {lab_pin.sym} 20 1200 0 1 {name=l102 lab=VDDA}
T {tail 10 uA} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l103 lab=TL}
C {lab_pin.sym} 380 1200 0 0 {name=l104 lab=REF}
C {lab_pin.sym} 420 1230 0 1 {name=l105 lab=MA}
C {lab_pin.sym} 420 1200 0 1 {name=l106 lab=TL}
T {pair} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPCB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 1170 0 1 {name=l107 lab=TL}
C {lab_pin.sym} 780 1200 0 0 {name=l108 lab=VC}
C {lab_pin.sym} 820 1230 0 1 {name=l109 lab=O}
C {lab_pin.sym} 820 1200 0 1 {name=l110 lab=TL}
T {pair} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNMA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l111 lab=MA}
C {lab_pin.sym} 1180 1200 0 0 {name=l112 lab=MA}
C {lab_pin.sym} 1220 1230 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l114 lab=VSS}
T {mirror} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MNMB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 1170 0 1 {name=l115 lab=O}
C {lab_pin.sym} 1580 1200 0 0 {name=l116 lab=MA}
C {lab_pin.sym} 1620 1230 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l118 lab=VSS}
T {mirror} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MNCS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1170 0 1 {name=l119 lab=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l120 lab=O}
C {lab_pin.sym} 2020 1230 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l122 lab=VSS}
T {gain stage} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MPCS l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 2380 1200 0 0 {name=l124 lab=PB}
C {lab_pin.sym} 2420 1230 0 1 {name=l125 lab=X}
C {lab_pin.sym} 2420 1200 0 1 {name=l126 lab=VDDA}
T {5 uA load} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MNXP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1170 0 1 {name=l127 lab=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l128 lab=XPARK}
C {lab_pin.sym} 2820 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l130 lab=VSS}
T {park, released after the comparator settles} 2840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPAE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1470 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} -20 1500 0 0 {name=l132 lab=EN}
C {lab_pin.sym} 20 1530 0 1 {name=l133 lab=AE}
C {lab_pin.sym} 20 1500 0 1 {name=l134 lab=VDDA}
T {parks X at once on disable} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MNAE l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1470 0 1 {name=l135 lab=AE}
C {lab_pin.sym} 380 1500 0 0 {name=l136 lab=EN}
C {lab_pin.sym} 420 1530 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l138 lab=VSS}
T {weak, releases X 150 ns after enable} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CAE model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l139 lab=AE}
C {lab_pin.sym} 800 1530 0 0 {name=l140 lab=VSS}
T {96 fF delay} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MNAEB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1470 0 1 {name=l141 lab=AEB}
C {lab_pin.sym} 1180 1500 0 0 {name=l142 lab=AE}
C {lab_pin.sym} 1220 1530 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l144 lab=VSS}
T {logic} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MPAEB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 1470 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 1580 1500 0 0 {name=l146 lab=AE}
C {lab_pin.sym} 1620 1530 0 1 {name=l147 lab=AEB}
C {lab_pin.sym} 1620 1500 0 1 {name=l148 lab=VDDA}
T {logic} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MNXPARK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1470 0 1 {name=l149 lab=XPARK}
C {lab_pin.sym} 1980 1500 0 0 {name=l150 lab=AEB}
C {lab_pin.sym} 2020 1530 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l152 lab=VSS}
T {logic} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=MPXPARK l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 1470 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 2380 1500 0 0 {name=l154 lab=AEB}
C {lab_pin.sym} 2420 1530 0 1 {name=l155 lab=XPARK}
C {lab_pin.sym} 2420 1500 0 1 {name=l156 lab=VDDA}
T {logic} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNDISB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l157 lab=DISB}
C {lab_pin.sym} -20 1800 0 0 {name=l158 lab=X}
C {lab_pin.sym} 20 1830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l160 lab=VSS}
T {logic} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPDISB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1770 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 380 1800 0 0 {name=l162 lab=X}
C {lab_pin.sym} 420 1830 0 1 {name=l163 lab=DISB}
C {lab_pin.sym} 420 1800 0 1 {name=l164 lab=VDDA}
T {logic} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MNDIS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 1770 0 1 {name=l165 lab=DIS}
C {lab_pin.sym} 780 1800 0 0 {name=l166 lab=DISB}
C {lab_pin.sym} 820 1830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l168 lab=VSS}
T {logic} 840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MPDIS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 1770 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 1180 1800 0 0 {name=l170 lab=DISB}
C {lab_pin.sym} 1220 1830 0 1 {name=l171 lab=DIS}
C {lab_pin.sym} 1220 1800 0 1 {name=l172 lab=VDDA}
T {logic} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MPOUT1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 1770 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 1580 1800 0 0 {name=l174 lab=DISB}
C {lab_pin.sym} 1620 1830 0 1 {name=l175 lab=NOUT}
C {lab_pin.sym} 1620 1800 0 1 {name=l176 lab=VDDA}
T {NOR, low while disabled} 1640 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MPOUT2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 1770 0 1 {name=l177 lab=NOUT}
C {lab_pin.sym} 1980 1800 0 0 {name=l178 lab=ENB}
C {lab_pin.sym} 2020 1830 0 1 {name=l179 lab=CALCLKH}
C {lab_pin.sym} 2020 1800 0 1 {name=l180 lab=VDDA}
T {NOR, series stack} 2040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=MNOUT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 1770 0 1 {name=l181 lab=CALCLKH}
C {lab_pin.sym} 2380 1800 0 0 {name=l182 lab=DISB}
C {lab_pin.sym} 2420 1830 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2420 1800 0 1 {name=l184 lab=VSS}
T {NOR} 2440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1800 0 0 {name=MNOUT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 1770 0 1 {name=l185 lab=CALCLKH}
C {lab_pin.sym} 2780 1800 0 0 {name=l186 lab=ENB}
C {lab_pin.sym} 2820 1830 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l188 lab=VSS}
T {NOR} 2840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CWVC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l189 lab=VC}
C {lab_pin.sym} 0 2130 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=CWVH model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l191 lab=VH}
C {lab_pin.sym} 400 2130 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CWVL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l193 lab=VL}
C {lab_pin.sym} 800 2130 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CWREF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l195 lab=REF}
C {lab_pin.sym} 1200 2130 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l197 lab=O}
C {lab_pin.sym} 1600 2130 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CWX model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l199 lab=X}
C {lab_pin.sym} 2000 2130 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=CWDIS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l201 lab=DIS}
C {lab_pin.sym} 2400 2130 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 2100 0 0 {name=CWDISB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 0 {name=l203 lab=DISB}
C {lab_pin.sym} 2800 2130 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CWCALCLKH model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l205 lab=CALCLKH}
C {lab_pin.sym} 0 2430 0 0 {name=l206 lab=VSS}
T {route to lvl_down} 40 2450 0 0 0.2 0.2 {}

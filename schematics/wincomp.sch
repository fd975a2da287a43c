v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wincomp: two-stage window comparator on an rppd ladder fed by I_U, NOR SR latch} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RW1 w=1u l=96.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VH}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VM}
T {half of R_w, R_t unit} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RW2 w=1u l=96.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VM}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VL}
T {half of R_w, R_t unit} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNLC l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=VL}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=NL1}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {cascode, holds the I_U copy} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CVL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=VL}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=VSS}
T {1 pF against kickback} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNL l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=NL1}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=VSS}
T {ten units, I_U} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MHA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=HA}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=VH}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=HT}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=VSS}
T {pair} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MHB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 lab=HO}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=CT}
C {lab_pin.sym} 2420 30 0 1 {name=l21 lab=HT}
C {lab_pin.sym} 2420 0 0 1 {name=l22 lab=VSS}
T {pair} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MHT l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 -30 0 1 {name=l23 lab=HT}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=VBNF}
C {lab_pin.sym} 2820 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l26 lab=VSS}
T {four units, 4 uA tail for a short delay} 2840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPHA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=HA}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=HA}
C {lab_pin.sym} 20 300 0 1 {name=l30 lab=VDDA}
T {load} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPHB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=HA}
C {lab_pin.sym} 420 330 0 1 {name=l33 lab=HO}
C {lab_pin.sym} 420 300 0 1 {name=l34 lab=VDDA}
T {load} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPHS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=HO}
C {lab_pin.sym} 820 330 0 1 {name=l37 lab=HS}
C {lab_pin.sym} 820 300 0 1 {name=l38 lab=VDDA}
T {gain stage, twice the load} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNHS l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=HS}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=VBNF}
C {lab_pin.sym} 1220 330 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l42 lab=VSS}
T {four units, 4 uA} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPPH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1580 300 0 0 {name=l44 lab=ENH}
C {lab_pin.sym} 1620 330 0 1 {name=l45 lab=HO}
C {lab_pin.sym} 1620 300 0 1 {name=l46 lab=VDDA}
T {park} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNPH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 270 0 1 {name=l47 lab=HS}
C {lab_pin.sym} 1980 300 0 0 {name=l48 lab=ENBH}
C {lab_pin.sym} 2020 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l50 lab=VSS}
T {park} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 270 0 1 {name=l51 lab=HSB}
C {lab_pin.sym} 2380 300 0 0 {name=l52 lab=HS}
C {lab_pin.sym} 2420 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l54 lab=VSS}
T {logic} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MPH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 270 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2780 300 0 0 {name=l56 lab=HS}
C {lab_pin.sym} 2820 330 0 1 {name=l57 lab=HSB}
C {lab_pin.sym} 2820 300 0 1 {name=l58 lab=VDDA}
T {logic} 2840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l59 lab=SET}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=HSB}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l62 lab=VSS}
T {logic} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 570 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=HSB}
C {lab_pin.sym} 420 630 0 1 {name=l65 lab=SET}
C {lab_pin.sym} 420 600 0 1 {name=l66 lab=VDDA}
T {logic} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MLA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 570 0 1 {name=l67 lab=LA}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=CT}
C {lab_pin.sym} 820 630 0 1 {name=l69 lab=LT}
C {lab_pin.sym} 820 600 0 1 {name=l70 lab=VSS}
T {pair} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MLB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l71 lab=LO}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=VL}
C {lab_pin.sym} 1220 630 0 1 {name=l73 lab=LT}
C {lab_pin.sym} 1220 600 0 1 {name=l74 lab=VSS}
T {pair} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MLT l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 570 0 1 {name=l75 lab=LT}
C {lab_pin.sym} 1580 600 0 0 {name=l76 lab=VBNF}
C {lab_pin.sym} 1620 630 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l78 lab=VSS}
T {four units, 4 uA tail for a short delay} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1980 600 0 0 {name=l80 lab=LA}
C {lab_pin.sym} 2020 630 0 1 {name=l81 lab=LA}
C {lab_pin.sym} 2020 600 0 1 {name=l82 lab=VDDA}
T {load} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MPLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 570 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 2380 600 0 0 {name=l84 lab=LA}
C {lab_pin.sym} 2420 630 0 1 {name=l85 lab=LO}
C {lab_pin.sym} 2420 600 0 1 {name=l86 lab=VDDA}
T {load} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MPLS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 570 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 2780 600 0 0 {name=l88 lab=LO}
C {lab_pin.sym} 2820 630 0 1 {name=l89 lab=LS}
C {lab_pin.sym} 2820 600 0 1 {name=l90 lab=VDDA}
T {gain stage, twice the load} 2840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNLS l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 870 0 1 {name=l91 lab=LS}
C {lab_pin.sym} -20 900 0 0 {name=l92 lab=VBNF}
C {lab_pin.sym} 20 930 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l94 lab=VSS}
T {four units, 4 uA} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPPL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 870 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 380 900 0 0 {name=l96 lab=ENH}
C {lab_pin.sym} 420 930 0 1 {name=l97 lab=LO}
C {lab_pin.sym} 420 900 0 1 {name=l98 lab=VDDA}
T {park} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNPL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 870 0 1 {name=l99 lab=LS}
C {lab_pin.sym} 780 900 0 0 {name=l100 lab=ENBH}
C {lab_pin.sym} 820 930 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l102 lab=VSS}
T {park} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l103 lab=LSB}
C {lab_pin.sym} 1180 900 0 0 {name=l104 lab=LS}
C {lab_pin.sym} 1220 930 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l106 lab=VSS}
T {logic} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 870 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1580 900 0 0 {name=l108 lab=LS}
C {lab_pin.sym} 1620 930 0 1 {name=l109 lab=LSB}
C {lab_pin.sym} 1620 900 0 1 {name=l110 lab=VDDA}
T {logic} 1640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=RST}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=LSB}
C {lab_pin.sym} 2020 930 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l114 lab=VSS}
T {logic} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MPL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 870 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 2380 900 0 0 {name=l116 lab=LSB}
C {lab_pin.sym} 2420 930 0 1 {name=l117 lab=RST}
C {lab_pin.sym} 2420 900 0 1 {name=l118 lab=VDDA}
T {logic} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=MNLQ0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 870 0 1 {name=l119 lab=QN}
C {lab_pin.sym} 2780 900 0 0 {name=l120 lab=SET}
C {lab_pin.sym} 2820 930 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l122 lab=VSS}
T {logic} 2840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNLQ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=QN}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=HOLD}
C {lab_pin.sym} 20 1230 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=VSS}
T {logic} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNLQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l127 lab=QN}
C {lab_pin.sym} 380 1200 0 0 {name=l128 lab=QB}
C {lab_pin.sym} 420 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l130 lab=VSS}
T {logic} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPLQ0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 1170 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=SET}
C {lab_pin.sym} 820 1230 0 1 {name=l133 lab=lq_s0}
C {lab_pin.sym} 820 1200 0 1 {name=l134 lab=VDDA}
T {logic, series stack} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPLQ1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l135 lab=lq_s0}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 lab=HOLD}
C {lab_pin.sym} 1220 1230 0 1 {name=l137 lab=lq_s1}
C {lab_pin.sym} 1220 1200 0 1 {name=l138 lab=VDDA}
T {logic, series stack} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MPLQ2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 1170 0 1 {name=l139 lab=lq_s1}
C {lab_pin.sym} 1580 1200 0 0 {name=l140 lab=QB}
C {lab_pin.sym} 1620 1230 0 1 {name=l141 lab=QN}
C {lab_pin.sym} 1620 1200 0 1 {name=l142 lab=VDDA}
T {logic, series stack} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MNLQB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1170 0 1 {name=l143 lab=QB}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 lab=RST}
C {lab_pin.sym} 2020 1230 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l146 lab=VSS}
T {logic} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MNLQB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l147 lab=QB}
C {lab_pin.sym} 2380 1200 0 0 {name=l148 lab=QN}
C {lab_pin.sym} 2420 1230 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l150 lab=VSS}
T {logic} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MPLQB0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2820 1170 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 2780 1200 0 0 {name=l152 lab=RST}
C {lab_pin.sym} 2820 1230 0 1 {name=l153 lab=lqb_s0}
C {lab_pin.sym} 2820 1200 0 1 {name=l154 lab=VDDA}
T {logic, series stack} 2840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPLQB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1470 0 1 {name=l155 lab=lqb_s0}
C {lab_pin.sym} -20 1500 0 0 {name=l156 lab=QN}
C {lab_pin.sym} 20 1530 0 1 {name=l157 lab=QB}
C {lab_pin.sym} 20 1500 0 1 {name=l158 lab=VDDA}
T {logic, series stack} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MNCK0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 1470 0 1 {name=l159 lab=CHG}
C {lab_pin.sym} 380 1500 0 0 {name=l160 lab=QB}
C {lab_pin.sym} 420 1530 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l162 lab=VSS}
T {logic} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPCK0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1470 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 780 1500 0 0 {name=l164 lab=QB}
C {lab_pin.sym} 820 1530 0 1 {name=l165 lab=CHG}
C {lab_pin.sym} 820 1500 0 1 {name=l166 lab=VDDA}
T {logic} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MNCK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1470 0 1 {name=l167 lab=CKB}
C {lab_pin.sym} 1180 1500 0 0 {name=l168 lab=CHG}
C {lab_pin.sym} 1220 1530 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l170 lab=VSS}
T {logic} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MPCK1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 1470 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 1580 1500 0 0 {name=l172 lab=CHG}
C {lab_pin.sym} 1620 1530 0 1 {name=l173 lab=CKB}
C {lab_pin.sym} 1620 1500 0 1 {name=l174 lab=VDDA}
T {logic} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MNCK2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 1470 0 1 {name=l175 lab=CLKH}
C {lab_pin.sym} 1980 1500 0 0 {name=l176 lab=CKB}
C {lab_pin.sym} 2020 1530 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l178 lab=VSS}
T {logic} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=MPCK2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1470 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 2380 1500 0 0 {name=l180 lab=CKB}
C {lab_pin.sym} 2420 1530 0 1 {name=l181 lab=CLKH}
C {lab_pin.sym} 2420 1500 0 1 {name=l182 lab=VDDA}
T {logic} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1500 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l183 lab=VH}
C {lab_pin.sym} 2800 1530 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l185 lab=VL}
C {lab_pin.sym} 0 1830 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l187 lab=CT}
C {lab_pin.sym} 400 1830 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l189 lab=HO}
C {lab_pin.sym} 800 1830 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l191 lab=LO}
C {lab_pin.sym} 1200 1830 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l193 lab=HS}
C {lab_pin.sym} 1600 1830 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l195 lab=LS}
C {lab_pin.sym} 2000 1830 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l197 lab=CHG}
C {lab_pin.sym} 2400 1830 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l199 lab=CLKH}
C {lab_pin.sym} 2800 1830 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RBF w=0.5u l=192u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l9025 lab=VBN}
C {lab_pin.sym} 0 2130 0 0 {name=l9026 lab=VBNF}
T {100 kohm, keeps kick off VBN} 40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CBF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l9027 lab=VBNF}
C {lab_pin.sym} 400 2130 0 0 {name=l9028 lab=VSS}
T {1 pF, 100 ns filter} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l9001 lab=HSB}
C {lab_pin.sym} 800 2130 0 0 {name=l9002 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l9003 lab=LSB}
C {lab_pin.sym} 1200 2130 0 0 {name=l9004 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l9005 lab=SET}
C {lab_pin.sym} 1600 2130 0 0 {name=l9006 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l9007 lab=RST}
C {lab_pin.sym} 2000 2130 0 0 {name=l9008 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l9009 lab=QN}
C {lab_pin.sym} 2400 2130 0 0 {name=l9010 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 2100 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 0 {name=l9011 lab=QB}
C {lab_pin.sym} 2800 2130 0 0 {name=l9012 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 2100 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 2070 0 0 {name=l9013 lab=CKB}
C {lab_pin.sym} 3200 2130 0 0 {name=l9014 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ENBH}
C {opin.sym} -400 -140 0 0 {name=p5 lab=CLKH}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=CT}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VH}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VL}
C {ipin.sym} -400 20 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 60 0 0 {name=p10 lab=HOLD}
C {opin.sym} -400 100 0 0 {name=p11 lab=CHG}
C {ipin.sym} -400 140 0 0 {name=p12 lab=VBNC}

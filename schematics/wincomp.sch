v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wincomp: followers into complementary two-stage window comparators, interleaved rppd ladder fed by I_U, NOR SR latch} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RWA1 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VH}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=WA1}
T {R_w / 12 = 5.96 kohm, V_M within 0.02 % sigma} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RWB1 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VM}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=WB1}
T {R_w unit, half B} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RWB2 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=WB1}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=WB2}
T {R_w unit, half B} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RWA2 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=WA1}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=WA2}
T {R_w unit, half A} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RWA3 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=WA2}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=WA3}
T {R_w unit, half A} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RWB3 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=WB2}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=WB3}
T {R_w unit, half B} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RWB4 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=WB3}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=WB4}
T {R_w unit, half B} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RWA4 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=WA3}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=WA4}
T {R_w unit, half A} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RWA5 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l17 lab=WA4}
C {lab_pin.sym} 400 330 0 0 {name=l18 lab=WA5}
T {R_w unit, half A} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RWB5 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l19 lab=WB4}
C {lab_pin.sym} 800 330 0 0 {name=l20 lab=WB5}
T {R_w unit, half B} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RWB6 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l21 lab=WB5}
C {lab_pin.sym} 1200 330 0 0 {name=l22 lab=VL}
T {R_w unit, half B} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RWA6 w=3u l=68.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l23 lab=WA5}
C {lab_pin.sym} 1600 330 0 0 {name=l24 lab=VM}
T {R_w unit, half A} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNLC l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 270 0 1 {name=l25 lab=VL}
C {lab_pin.sym} 1980 300 0 0 {name=l26 lab=VBNL}
C {lab_pin.sym} 2020 330 0 1 {name=l27 lab=NL1}
C {lab_pin.sym} 2020 300 0 1 {name=l28 lab=VSS}
T {cascode, gate at the top of the stacked reference so MNL sees the V_DS of MNR} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CVL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l29 lab=VL}
C {lab_pin.sym} 2400 330 0 0 {name=l30 lab=VSS}
T {1 pF, holds V_L while the converter input steps onto it} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNL l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=NL1}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=VSS}
T {ten units, I_U} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MFC l=24u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=CT}
C {lab_pin.sym} 420 630 0 1 {name=l37 lab=FC}
C {lab_pin.sym} 420 600 0 1 {name=l38 lab=VSS}
T {follower, keeps the pair's gate charge off CT, 0.45 mV sigma against MFH and MFL with its sink} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNFC l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 820 570 0 1 {name=l39 lab=FC}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=VBF}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=FCS}
C {lab_pin.sym} 820 600 0 1 {name=l42 lab=VSS}
T {2 uA sink, degenerated, so the followers match to 0.2 %} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RFC w=1u l=974u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l43 lab=FCS}
C {lab_pin.sym} 1200 630 0 0 {name=l44 lab=VSS}
T {250 kohm} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MFH l=24u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1620 570 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=VH}
C {lab_pin.sym} 1620 630 0 1 {name=l47 lab=FH}
C {lab_pin.sym} 1620 600 0 1 {name=l48 lab=VSS}
T {follower, matched to MFC} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNFH l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l49 lab=FH}
C {lab_pin.sym} 1980 600 0 0 {name=l50 lab=VBF}
C {lab_pin.sym} 2020 630 0 1 {name=l51 lab=FHS}
C {lab_pin.sym} 2020 600 0 1 {name=l52 lab=VSS}
T {sink as MNFC} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RFH w=1u l=974u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l53 lab=FHS}
C {lab_pin.sym} 2400 630 0 0 {name=l54 lab=VSS}
T {250 kohm} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MFL l=24u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} -20 900 0 0 {name=l56 lab=VL}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=FL}
C {lab_pin.sym} 20 900 0 1 {name=l58 lab=VSS}
T {follower, matched to MFC} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNFL l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 870 0 1 {name=l59 lab=FL}
C {lab_pin.sym} 380 900 0 0 {name=l60 lab=VBF}
C {lab_pin.sym} 420 930 0 1 {name=l61 lab=FLS}
C {lab_pin.sym} 420 900 0 1 {name=l62 lab=VSS}
T {sink as MNFC} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RFL w=1u l=974u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l63 lab=FLS}
C {lab_pin.sym} 800 930 0 0 {name=l64 lab=VSS}
T {250 kohm} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MPFR l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1180 900 0 0 {name=l66 lab=VBPW}
C {lab_pin.sym} 1220 930 0 1 {name=l67 lab=VBF}
C {lab_pin.sym} 1220 900 0 1 {name=l68 lab=VDDA}
T {two units, 2 uA into the sink reference} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MNFR l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1620 870 0 1 {name=l69 lab=VBF}
C {lab_pin.sym} 1580 900 0 0 {name=l70 lab=VBF}
C {lab_pin.sym} 1620 930 0 1 {name=l71 lab=FRS}
C {lab_pin.sym} 1620 900 0 1 {name=l72 lab=VSS}
T {sink reference} 1640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RFR w=1u l=974u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l73 lab=FRS}
C {lab_pin.sym} 2000 930 0 0 {name=l74 lab=VSS}
T {250 kohm} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MNPBF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 870 0 1 {name=l75 lab=VBF}
C {lab_pin.sym} 2380 900 0 0 {name=l76 lab=ENBH}
C {lab_pin.sym} 2420 930 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l78 lab=VSS}
T {park} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNWB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=VBPW}
C {lab_pin.sym} -20 1200 0 0 {name=l80 lab=VBNF}
C {lab_pin.sym} 20 1230 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l82 lab=VSS}
T {unit, 1 uA into the PMOS diode} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPWB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 380 1200 0 0 {name=l84 lab=VBPW}
C {lab_pin.sym} 420 1230 0 1 {name=l85 lab=VBPW}
C {lab_pin.sym} 420 1200 0 1 {name=l86 lab=VDDA}
T {PMOS bias diode} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CBP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l87 lab=VBPW}
C {lab_pin.sym} 800 1230 0 0 {name=l88 lab=VSS}
T {1 pF against tail kick} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPPBW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=ENH}
C {lab_pin.sym} 1220 1230 0 1 {name=l91 lab=VBPW}
C {lab_pin.sym} 1220 1200 0 1 {name=l92 lab=VDDA}
T {park} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MHA l=12u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1620 1170 0 1 {name=l93 lab=HA}
C {lab_pin.sym} 1580 1200 0 0 {name=l94 lab=FH}
C {lab_pin.sym} 1620 1230 0 1 {name=l95 lab=HT}
C {lab_pin.sym} 1620 1200 0 1 {name=l96 lab=VSS}
T {pair, 0.58 mV sigma} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MHB l=12u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 2020 1170 0 1 {name=l97 lab=HO}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 lab=FC}
C {lab_pin.sym} 2020 1230 0 1 {name=l99 lab=HT}
C {lab_pin.sym} 2020 1200 0 1 {name=l100 lab=VSS}
T {pair, the C_T side drives the output directly} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MHT l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l101 lab=HT}
C {lab_pin.sym} 2380 1200 0 0 {name=l102 lab=VBNF}
C {lab_pin.sym} 2420 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l104 lab=VSS}
T {four units, 4 uA tail for a short delay} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPHA l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 20 1470 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=HA}
C {lab_pin.sym} 20 1530 0 1 {name=l107 lab=HA}
C {lab_pin.sym} 20 1500 0 1 {name=l108 lab=VDDA}
T {load, 0.26 mV sigma at the input} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MPHB l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 420 1470 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 380 1500 0 0 {name=l110 lab=HA}
C {lab_pin.sym} 420 1530 0 1 {name=l111 lab=HO}
C {lab_pin.sym} 420 1500 0 1 {name=l112 lab=VDDA}
T {load} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPHS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 1470 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 780 1500 0 0 {name=l114 lab=HO}
C {lab_pin.sym} 820 1530 0 1 {name=l115 lab=HS}
C {lab_pin.sym} 820 1500 0 1 {name=l116 lab=VDDA}
T {gain stage, same current density as the loads} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MNHS l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 1470 0 1 {name=l117 lab=HS}
C {lab_pin.sym} 1180 1500 0 0 {name=l118 lab=VBNF}
C {lab_pin.sym} 1220 1530 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l120 lab=VSS}
T {four units, 4 uA} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MPPH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 1470 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1580 1500 0 0 {name=l122 lab=ENH}
C {lab_pin.sym} 1620 1530 0 1 {name=l123 lab=HO}
C {lab_pin.sym} 1620 1500 0 1 {name=l124 lab=VDDA}
T {park} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MNPH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1470 0 1 {name=l125 lab=HS}
C {lab_pin.sym} 1980 1500 0 0 {name=l126 lab=ENBH}
C {lab_pin.sym} 2020 1530 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l128 lab=VSS}
T {park} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1500 0 0 {name=MNHH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1470 0 1 {name=l129 lab=HS}
C {lab_pin.sym} 2380 1500 0 0 {name=l130 lab=HOLD}
C {lab_pin.sym} 2420 1530 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 1500 0 1 {name=l132 lab=VSS}
T {holds HS low while C_T waits at V_H, on the threshold} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l133 lab=HSB}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=HS}
C {lab_pin.sym} 20 1830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=VSS}
T {logic} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1770 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 380 1800 0 0 {name=l138 lab=HS}
C {lab_pin.sym} 420 1830 0 1 {name=l139 lab=HSB}
C {lab_pin.sym} 420 1800 0 1 {name=l140 lab=VDDA}
T {logic} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 1770 0 1 {name=l141 lab=SET}
C {lab_pin.sym} 780 1800 0 0 {name=l142 lab=HSB}
C {lab_pin.sym} 820 1830 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l144 lab=VSS}
T {logic} 840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MPH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 1770 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 1180 1800 0 0 {name=l146 lab=HSB}
C {lab_pin.sym} 1220 1830 0 1 {name=l147 lab=SET}
C {lab_pin.sym} 1220 1800 0 1 {name=l148 lab=VDDA}
T {logic} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MLA l=10u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1620 1770 0 1 {name=l149 lab=LT}
C {lab_pin.sym} 1580 1800 0 0 {name=l150 lab=FL}
C {lab_pin.sym} 1620 1830 0 1 {name=l151 lab=LA}
C {lab_pin.sym} 1620 1800 0 1 {name=l152 lab=VDDA}
T {pair, 0.41 mV sigma, W/L 2.4 sets its delay equal to the high side} 1640 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MLB l=10u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 2020 1770 0 1 {name=l153 lab=LT}
C {lab_pin.sym} 1980 1800 0 0 {name=l154 lab=FC}
C {lab_pin.sym} 2020 1830 0 1 {name=l155 lab=LO}
C {lab_pin.sym} 2020 1800 0 1 {name=l156 lab=VDDA}
T {pair, the C_T side drives the output directly} 2040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=MPLT l=2u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1770 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 2380 1800 0 0 {name=l158 lab=VBPW}
C {lab_pin.sym} 2420 1830 0 1 {name=l159 lab=LT}
C {lab_pin.sym} 2420 1800 0 1 {name=l160 lab=VDDA}
T {four units, 4 uA tail for a short delay} 2440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MNLA l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 2070 0 1 {name=l161 lab=LA}
C {lab_pin.sym} -20 2100 0 0 {name=l162 lab=LA}
C {lab_pin.sym} 20 2130 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l164 lab=VSS}
T {load, long, 0.45 mV sigma at the input} 40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MNLB l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 420 2070 0 1 {name=l165 lab=LO}
C {lab_pin.sym} 380 2100 0 0 {name=l166 lab=LA}
C {lab_pin.sym} 420 2130 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l168 lab=VSS}
T {load} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MNLS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 2070 0 1 {name=l169 lab=LS}
C {lab_pin.sym} 780 2100 0 0 {name=l170 lab=LO}
C {lab_pin.sym} 820 2130 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l172 lab=VSS}
T {gain stage, same current density as the loads} 840 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MPLS l=2u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 2070 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 1180 2100 0 0 {name=l174 lab=VBPW}
C {lab_pin.sym} 1220 2130 0 1 {name=l175 lab=LS}
C {lab_pin.sym} 1220 2100 0 1 {name=l176 lab=VDDA}
T {four units, 4 uA} 1240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MNPLO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 2070 0 1 {name=l177 lab=LO}
C {lab_pin.sym} 1580 2100 0 0 {name=l178 lab=ENBH}
C {lab_pin.sym} 1620 2130 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 2100 0 1 {name=l180 lab=VSS}
T {park} 1640 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MNPL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 2070 0 1 {name=l181 lab=LS}
C {lab_pin.sym} 1980 2100 0 0 {name=l182 lab=ENBH}
C {lab_pin.sym} 2020 2130 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=l184 lab=VSS}
T {park} 2040 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2100 0 0 {name=MNL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 2070 0 1 {name=l185 lab=RST}
C {lab_pin.sym} 2380 2100 0 0 {name=l186 lab=LS}
C {lab_pin.sym} 2420 2130 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2420 2100 0 1 {name=l188 lab=VSS}
T {logic, one inverter less than the high side} 2440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2370 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=LS}
C {lab_pin.sym} 20 2430 0 1 {name=l191 lab=RST}
C {lab_pin.sym} 20 2400 0 1 {name=l192 lab=VDDA}
T {logic} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MNLQ0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 2370 0 1 {name=l193 lab=QN}
C {lab_pin.sym} 380 2400 0 0 {name=l194 lab=SET}
C {lab_pin.sym} 420 2430 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l196 lab=VSS}
T {logic} 440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MNLQ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 2370 0 1 {name=l197 lab=QN}
C {lab_pin.sym} 780 2400 0 0 {name=l198 lab=HOLD}
C {lab_pin.sym} 820 2430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l200 lab=VSS}
T {logic} 840 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MNLQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 2370 0 1 {name=l201 lab=QN}
C {lab_pin.sym} 1180 2400 0 0 {name=l202 lab=QB}
C {lab_pin.sym} 1220 2430 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1220 2400 0 1 {name=l204 lab=VSS}
T {logic} 1240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MPLQ0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 2370 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 1580 2400 0 0 {name=l206 lab=SET}
C {lab_pin.sym} 1620 2430 0 1 {name=l207 lab=lq_s0}
C {lab_pin.sym} 1620 2400 0 1 {name=l208 lab=VDDA}
T {logic, series stack} 1640 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MPLQ1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 2370 0 1 {name=l209 lab=lq_s0}
C {lab_pin.sym} 1980 2400 0 0 {name=l210 lab=HOLD}
C {lab_pin.sym} 2020 2430 0 1 {name=l211 lab=lq_s1}
C {lab_pin.sym} 2020 2400 0 1 {name=l212 lab=VDDA}
T {logic, series stack} 2040 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2400 0 0 {name=MPLQ2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 2370 0 1 {name=l213 lab=lq_s1}
C {lab_pin.sym} 2380 2400 0 0 {name=l214 lab=QB}
C {lab_pin.sym} 2420 2430 0 1 {name=l215 lab=QN}
C {lab_pin.sym} 2420 2400 0 1 {name=l216 lab=VDDA}
T {logic, series stack} 2440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MNLQB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2670 0 1 {name=l217 lab=QB}
C {lab_pin.sym} -20 2700 0 0 {name=l218 lab=RST}
C {lab_pin.sym} 20 2730 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l220 lab=VSS}
T {logic} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MNLQB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 2670 0 1 {name=l221 lab=QB}
C {lab_pin.sym} 380 2700 0 0 {name=l222 lab=QN}
C {lab_pin.sym} 420 2730 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 420 2700 0 1 {name=l224 lab=VSS}
T {logic} 440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MPLQB0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 2670 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 780 2700 0 0 {name=l226 lab=RST}
C {lab_pin.sym} 820 2730 0 1 {name=l227 lab=lqb_s0}
C {lab_pin.sym} 820 2700 0 1 {name=l228 lab=VDDA}
T {logic, series stack} 840 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MPLQB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 2670 0 1 {name=l229 lab=lqb_s0}
C {lab_pin.sym} 1180 2700 0 0 {name=l230 lab=QN}
C {lab_pin.sym} 1220 2730 0 1 {name=l231 lab=QB}
C {lab_pin.sym} 1220 2700 0 1 {name=l232 lab=VDDA}
T {logic, series stack} 1240 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2700 0 0 {name=MNCK0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 2670 0 1 {name=l233 lab=CHG}
C {lab_pin.sym} 1580 2700 0 0 {name=l234 lab=QB}
C {lab_pin.sym} 1620 2730 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1620 2700 0 1 {name=l236 lab=VSS}
T {logic} 1640 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2700 0 0 {name=MPCK0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 2670 0 1 {name=l237 lab=VDDA}
C {lab_pin.sym} 1980 2700 0 0 {name=l238 lab=QB}
C {lab_pin.sym} 2020 2730 0 1 {name=l239 lab=CHG}
C {lab_pin.sym} 2020 2700 0 1 {name=l240 lab=VDDA}
T {logic} 2040 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2700 0 0 {name=MNCK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 2670 0 1 {name=l241 lab=CKB}
C {lab_pin.sym} 2380 2700 0 0 {name=l242 lab=CHG}
C {lab_pin.sym} 2420 2730 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2420 2700 0 1 {name=l244 lab=VSS}
T {logic} 2440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MPCK1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2970 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} -20 3000 0 0 {name=l246 lab=CHG}
C {lab_pin.sym} 20 3030 0 1 {name=l247 lab=CKB}
C {lab_pin.sym} 20 3000 0 1 {name=l248 lab=VDDA}
T {logic} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MNCK2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 2970 0 1 {name=l249 lab=CLKH}
C {lab_pin.sym} 380 3000 0 0 {name=l250 lab=CKB}
C {lab_pin.sym} 420 3030 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 420 3000 0 1 {name=l252 lab=VSS}
T {logic} 440 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=MPCK2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 2970 0 1 {name=l253 lab=VDDA}
C {lab_pin.sym} 780 3000 0 0 {name=l254 lab=CKB}
C {lab_pin.sym} 820 3030 0 1 {name=l255 lab=CLKH}
C {lab_pin.sym} 820 3000 0 1 {name=l256 lab=VDDA}
T {logic} 840 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=RBF w=0.5u l=192u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l257 lab=VBN}
C {lab_pin.sym} 1200 3030 0 0 {name=l258 lab=VBNF}
T {100 kohm, keeps kick off VBN} 1240 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3000 0 0 {name=CBF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 0 {name=l259 lab=VBNF}
C {lab_pin.sym} 1600 3030 0 0 {name=l260 lab=VSS}
T {1 pF, 100 ns filter} 1640 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3000 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=l261 lab=VH}
C {lab_pin.sym} 2000 3030 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 3000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 0 {name=l263 lab=VL}
C {lab_pin.sym} 2400 3030 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l265 lab=CT}
C {lab_pin.sym} 0 3330 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 3270 0 0 {name=l267 lab=HO}
C {lab_pin.sym} 400 3330 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l269 lab=LO}
C {lab_pin.sym} 800 3330 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l271 lab=HS}
C {lab_pin.sym} 1200 3330 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3300 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 3270 0 0 {name=l273 lab=LS}
C {lab_pin.sym} 1600 3330 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 3300 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 0 {name=l275 lab=CHG}
C {lab_pin.sym} 2000 3330 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 3300 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 3270 0 0 {name=l277 lab=CLKH}
C {lab_pin.sym} 2400 3330 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l279 lab=HSB}
C {lab_pin.sym} 0 3630 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3600 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 3570 0 0 {name=l281 lab=SET}
C {lab_pin.sym} 400 3630 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3600 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 3570 0 0 {name=l283 lab=RST}
C {lab_pin.sym} 800 3630 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l285 lab=QN}
C {lab_pin.sym} 1200 3630 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3600 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=l287 lab=QB}
C {lab_pin.sym} 1600 3630 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 3600 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 0 {name=l289 lab=CKB}
C {lab_pin.sym} 2000 3630 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 3600 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 3570 0 0 {name=l291 lab=VM}
C {lab_pin.sym} 2400 3630 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l293 lab=FC}
C {lab_pin.sym} 0 3930 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3900 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 3870 0 0 {name=l295 lab=FH}
C {lab_pin.sym} 400 3930 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3900 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 3870 0 0 {name=l297 lab=FL}
C {lab_pin.sym} 800 3930 0 0 {name=l298 lab=VSS}
T {The ladder units are placed in the order shown (A B B A ...), so both halves share one centroid. V_M feeds a gate alone. CT, V_H and V_L each drive only a follower gate, so the comparators load none of them with a charge that changes near a threshold.} 0 4200 0 0 0.2 0.2 {}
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
C {ipin.sym} -400 140 0 0 {name=p12 lab=VBNL}
C {opin.sym} -400 180 0 0 {name=p13 lab=VM}

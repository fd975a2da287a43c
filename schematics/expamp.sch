v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {expamp: npn13G2 exponential amplifier, reference and output elements across R_A, NMOS follower on the bases} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=ENBH}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=IUN_EXP}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=ISQ1}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ISUM}
C {opin.sym} -300 -20 0 0 {name=p8 lab=EXPBUF_O}
C {ipin.sym} -300 20 0 0 {name=p9 lab=EXPBUF_I}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.7u pd=20.7u}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IUN_EXP}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=IUN_EXP}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VDDA}
T {PMOS diode, 10 uA} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MP2 l=2u w=9.95u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.38p ad=3.38p ps=20.6u pd=20.6u}
C {lab_pin.sym} 480 170 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=IUN_EXP}
C {lab_pin.sym} 480 230 0 1 {name=l7 lab=EXPBUF_O}
C {lab_pin.sym} 480 200 0 1 {name=l8 lab=VDDA}
T {I_E = 100 uA, ten copies, trimmed for drain bias} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN1 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.7u pd=80.7u}
C {lab_pin.sym} 740 170 0 1 {name=l9 lab=EXPBUF_O}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=CASN}
C {lab_pin.sym} 740 230 0 1 {name=l11 lab=CREF}
C {lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
T {cascode on reference collector, wide for a low V_GS} 700 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 200 0 0 {name=QRa model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=CREF}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=BREF}
C {lab_pin.sym} 1000 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
T {reference element, I_E, 16 units with QRe to QRp} 960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=QRb model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 170 0 1 {name=l17 lab=CREF}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=BREF}
C {lab_pin.sym} 1260 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QRc model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=CREF}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=BREF}
C {lab_pin.sym} 1520 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=QRd model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 170 0 1 {name=l25 lab=CREF}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=BREF}
C {lab_pin.sym} 1780 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 200 0 0 {name=MN2 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.7u pd=80.7u}
C {lab_pin.sym} 2040 170 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=EXPBUF_I}
C {lab_pin.sym} 2040 230 0 1 {name=l31 lab=BREF}
C {lab_pin.sym} 2040 200 0 1 {name=l32 lab=VSS}
T {follower feeds R_A and the bases} 2000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 200 0 0 {name=CC model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l33 lab=COMP}
C {lab_pin.sym} 2280 230 0 0 {name=l34 lab=VSS}
T {loop compensation, 4.5 pF} 2260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2540 200 0 0 {name=RZ w=2e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 170 0 0 {name=l35 lab=EXPBUF_O}
C {lab_pin.sym} 2540 230 0 0 {name=l36 lab=COMP}
T {300 ohm, zero near 120 MHz} 2520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=CFF model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=l400 lab=EXPBUF_I}
C {lab_pin.sym} 2800 230 0 0 {name=l401 lab=BREF}
T {0.34 pF across the follower, bottom plate on BREF: with its C_gs, a zero on its pole at the I_sq1 pedestal, where its current is least} 2780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RA w=4e-6 l=5.48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l37 lab=BREF}
C {lab_pin.sym} 200 430 0 0 {name=l38 lab=ISQ1}
T {R_A = 372 ohm, so that the coil current fits E_p = 1.14 with the 16-unit squarer, QR and QO (shaper bench at tt)} 180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=QOa model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 370 0 1 {name=l39 lab=COUT}
C {lab_pin.sym} 440 400 0 0 {name=l40 lab=ISQ1}
C {lab_pin.sym} 480 430 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l42 lab=VSS}
T {output element, I_exp, 16 units with QOe to QOp} 440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QOb model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 370 0 1 {name=l43 lab=COUT}
C {lab_pin.sym} 700 400 0 0 {name=l44 lab=ISQ1}
C {lab_pin.sym} 740 430 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 400 0 0 {name=QOc model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 370 0 1 {name=l47 lab=COUT}
C {lab_pin.sym} 960 400 0 0 {name=l48 lab=ISQ1}
C {lab_pin.sym} 1000 430 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 400 0 0 {name=QOd model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 370 0 1 {name=l51 lab=COUT}
C {lab_pin.sym} 1220 400 0 0 {name=l52 lab=ISQ1}
C {lab_pin.sym} 1260 430 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1260 400 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MN3 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.7u pd=80.7u}
C {lab_pin.sym} 1520 370 0 1 {name=l55 lab=ISUM}
C {lab_pin.sym} 1480 400 0 0 {name=l56 lab=CASN}
C {lab_pin.sym} 1520 430 0 1 {name=l57 lab=COUT}
C {lab_pin.sym} 1520 400 0 1 {name=l58 lab=VSS}
T {cascode into ISUM, wide for a low V_GS} 1480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 400 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1780 370 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1740 400 0 0 {name=l60 lab=IUN_EXP}
C {lab_pin.sym} 1780 430 0 1 {name=l61 lab=CASN}
C {lab_pin.sym} 1780 400 0 1 {name=l62 lab=VDDA}
T {2 uA into the cascode bias diode} 1740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 400 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2040 370 0 1 {name=l63 lab=CASN}
C {lab_pin.sym} 2000 400 0 0 {name=l64 lab=CASN}
C {lab_pin.sym} 2040 430 0 1 {name=l65 lab=BREF}
C {lab_pin.sym} 2040 400 0 1 {name=l66 lab=VSS}
T {cascode gate one V_GS above the bases, wide so that the bias overshoot at wake-up keeps QR and QO below 1.3 V} 2000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 570 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 180 600 0 0 {name=l76 lab=ENH}
C {lab_pin.sym} 220 630 0 1 {name=l77 lab=IUN_EXP}
C {lab_pin.sym} 220 600 0 1 {name=l78 lab=VDDA}
T {parks PMOS gates high} 180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MN7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 570 0 1 {name=l79 lab=CASN}
C {lab_pin.sym} 440 600 0 0 {name=l80 lab=ENBH}
C {lab_pin.sym} 480 630 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 480 600 0 1 {name=l82 lab=VSS}
T {parks cascode gates} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 600 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 570 0 1 {name=l87 lab=EXPBUF_O}
C {lab_pin.sym} 960 600 0 0 {name=l88 lab=ENBH}
C {lab_pin.sym} 1000 630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=l90 lab=VSS}
T {parks follower gate} 960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 600 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1260 570 0 1 {name=l91 lab=BREF}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=ENBH}
C {lab_pin.sym} 1260 630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1260 600 0 1 {name=l94 lab=VSS}
T {parks bases and ISQ1} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 570 0 1 {name=l95 lab=CREF}
C {lab_pin.sym} 1480 600 0 0 {name=l96 lab=ENBH}
C {lab_pin.sym} 1520 630 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l98 lab=VSS}
T {parks QR collector} 1480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 600 0 0 {name=MN12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 570 0 1 {name=l99 lab=COUT}
C {lab_pin.sym} 1740 600 0 0 {name=l100 lab=ENBH}
C {lab_pin.sym} 1780 630 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1780 600 0 1 {name=l102 lab=VSS}
T {parks QO collector} 1740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 600 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l103 lab=EXPBUF_O}
C {lab_pin.sym} 2020 630 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 570 0 0 {name=l105 lab=EXPBUF_I}
C {lab_pin.sym} 2280 630 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2540 600 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2540 570 0 0 {name=l107 lab=BREF}
C {lab_pin.sym} 2540 630 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l109 lab=ISQ1}
C {lab_pin.sym} 200 830 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l111 lab=CREF}
C {lab_pin.sym} 460 830 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l113 lab=COUT}
C {lab_pin.sym} 720 830 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 800 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l115 lab=ISUM}
C {lab_pin.sym} 980 830 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 800 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 770 0 0 {name=l117 lab=CASN}
C {lab_pin.sym} 1240 830 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l119 lab=IUN_EXP}
C {lab_pin.sym} 1500 830 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QRe model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 970 0 1 {name=l300 lab=CREF}
C {lab_pin.sym} 180 1000 0 0 {name=l301 lab=BREF}
C {lab_pin.sym} 220 1030 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 1000 0 0 {name=QRf model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 970 0 1 {name=l304 lab=CREF}
C {lab_pin.sym} 440 1000 0 0 {name=l305 lab=BREF}
C {lab_pin.sym} 480 1030 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 480 1000 0 1 {name=l307 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=QRg model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 970 0 1 {name=l308 lab=CREF}
C {lab_pin.sym} 700 1000 0 0 {name=l309 lab=BREF}
C {lab_pin.sym} 740 1030 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l311 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 1000 0 0 {name=QRh model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 970 0 1 {name=l312 lab=CREF}
C {lab_pin.sym} 960 1000 0 0 {name=l313 lab=BREF}
C {lab_pin.sym} 1000 1030 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1000 1000 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 1000 0 0 {name=QRi model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 970 0 1 {name=l316 lab=CREF}
C {lab_pin.sym} 1220 1000 0 0 {name=l317 lab=BREF}
C {lab_pin.sym} 1260 1030 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 1260 1000 0 1 {name=l319 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=QRj model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 970 0 1 {name=l320 lab=CREF}
C {lab_pin.sym} 1480 1000 0 0 {name=l321 lab=BREF}
C {lab_pin.sym} 1520 1030 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l323 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1000 0 0 {name=QRk model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 970 0 1 {name=l324 lab=CREF}
C {lab_pin.sym} 1740 1000 0 0 {name=l325 lab=BREF}
C {lab_pin.sym} 1780 1030 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 1780 1000 0 1 {name=l327 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 1000 0 0 {name=QRl model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 970 0 1 {name=l328 lab=CREF}
C {lab_pin.sym} 2000 1000 0 0 {name=l329 lab=BREF}
C {lab_pin.sym} 2040 1030 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 2040 1000 0 1 {name=l331 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 1000 0 0 {name=QRm model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 970 0 1 {name=l332 lab=CREF}
C {lab_pin.sym} 2260 1000 0 0 {name=l333 lab=BREF}
C {lab_pin.sym} 2300 1030 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 2300 1000 0 1 {name=l335 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 1000 0 0 {name=QRn model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 970 0 1 {name=l336 lab=CREF}
C {lab_pin.sym} 2520 1000 0 0 {name=l337 lab=BREF}
C {lab_pin.sym} 2560 1030 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 2560 1000 0 1 {name=l339 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1000 0 0 {name=QRo model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 970 0 1 {name=l340 lab=CREF}
C {lab_pin.sym} 2780 1000 0 0 {name=l341 lab=BREF}
C {lab_pin.sym} 2820 1030 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 2820 1000 0 1 {name=l343 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 1000 0 0 {name=QRp model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 970 0 1 {name=l344 lab=CREF}
C {lab_pin.sym} 3040 1000 0 0 {name=l345 lab=BREF}
C {lab_pin.sym} 3080 1030 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 3080 1000 0 1 {name=l347 lab=VSS}
T {QRe to QRp with QRa to QRd: 16 units, so that the I_exp scale against I_sub spreads 3.5 % sigma, not 7 %} 180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QOe model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 1170 0 1 {name=l348 lab=COUT}
C {lab_pin.sym} 180 1200 0 0 {name=l349 lab=ISQ1}
C {lab_pin.sym} 220 1230 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l351 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 1200 0 0 {name=QOf model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 1170 0 1 {name=l352 lab=COUT}
C {lab_pin.sym} 440 1200 0 0 {name=l353 lab=ISQ1}
C {lab_pin.sym} 480 1230 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 480 1200 0 1 {name=l355 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1200 0 0 {name=QOg model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 1170 0 1 {name=l356 lab=COUT}
C {lab_pin.sym} 700 1200 0 0 {name=l357 lab=ISQ1}
C {lab_pin.sym} 740 1230 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l359 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 1200 0 0 {name=QOh model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 1170 0 1 {name=l360 lab=COUT}
C {lab_pin.sym} 960 1200 0 0 {name=l361 lab=ISQ1}
C {lab_pin.sym} 1000 1230 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 1000 1200 0 1 {name=l363 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 1200 0 0 {name=QOi model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 1170 0 1 {name=l364 lab=COUT}
C {lab_pin.sym} 1220 1200 0 0 {name=l365 lab=ISQ1}
C {lab_pin.sym} 1260 1230 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 1260 1200 0 1 {name=l367 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=QOj model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 1170 0 1 {name=l368 lab=COUT}
C {lab_pin.sym} 1480 1200 0 0 {name=l369 lab=ISQ1}
C {lab_pin.sym} 1520 1230 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l371 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1200 0 0 {name=QOk model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 1170 0 1 {name=l372 lab=COUT}
C {lab_pin.sym} 1740 1200 0 0 {name=l373 lab=ISQ1}
C {lab_pin.sym} 1780 1230 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 1780 1200 0 1 {name=l375 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 1200 0 0 {name=QOl model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 1170 0 1 {name=l376 lab=COUT}
C {lab_pin.sym} 2000 1200 0 0 {name=l377 lab=ISQ1}
C {lab_pin.sym} 2040 1230 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 2040 1200 0 1 {name=l379 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 1200 0 0 {name=QOm model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 1170 0 1 {name=l380 lab=COUT}
C {lab_pin.sym} 2260 1200 0 0 {name=l381 lab=ISQ1}
C {lab_pin.sym} 2300 1230 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 2300 1200 0 1 {name=l383 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 1200 0 0 {name=QOn model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 1170 0 1 {name=l384 lab=COUT}
C {lab_pin.sym} 2520 1200 0 0 {name=l385 lab=ISQ1}
C {lab_pin.sym} 2560 1230 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} 2560 1200 0 1 {name=l387 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1200 0 0 {name=QOo model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 1170 0 1 {name=l388 lab=COUT}
C {lab_pin.sym} 2780 1200 0 0 {name=l389 lab=ISQ1}
C {lab_pin.sym} 2820 1230 0 1 {name=l390 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l391 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 1200 0 0 {name=QOp model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 1170 0 1 {name=l392 lab=COUT}
C {lab_pin.sym} 3040 1200 0 0 {name=l393 lab=ISQ1}
C {lab_pin.sym} 3080 1230 0 1 {name=l394 lab=VSS}
C {lab_pin.sym} 3080 1200 0 1 {name=l395 lab=VSS}
T {QOe to QOp with QOa to QOd: 16 units, matched to QR, for the trough margin of the output mirror} 180 1245 0 0 0.2 0.2 {}
T {wire loads C3 to C6 doubled for the 16-unit arrays, to be replaced by extraction} 180 845 0 0 0.2 0.2 {}

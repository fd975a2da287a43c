v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vgmirror: translinear variable-gain mirror, split g = I_a / I_b set by a diode pair, NMOS follower on P} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=ENBH}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=IZN_VG}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=IZP_VG}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ISQ2}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=ISUM}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QIa model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=PBASE}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=PBASE}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=ISQ2}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {input element, diode from P} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=QIb model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 170 0 1 {name=l5 lab=PBASE}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=PBASE}
C {lab_pin.sym} 480 230 0 1 {name=l7 lab=ISQ2}
C {lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=QIc model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 170 0 1 {name=l9 lab=PBASE}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=PBASE}
C {lab_pin.sym} 740 230 0 1 {name=l11 lab=ISQ2}
C {lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 200 0 0 {name=QId model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=PBASE}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=PBASE}
C {lab_pin.sym} 1000 230 0 1 {name=l15 lab=ISQ2}
C {lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=QOa model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 170 0 1 {name=l17 lab=COUT}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=PGAIN}
C {lab_pin.sym} 1260 230 0 1 {name=l19 lab=ISQ2}
C {lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
T {output element, base at P'} 1220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QOb model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=COUT}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=PGAIN}
C {lab_pin.sym} 1520 230 0 1 {name=l23 lab=ISQ2}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=QOc model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 170 0 1 {name=l25 lab=COUT}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=PGAIN}
C {lab_pin.sym} 1780 230 0 1 {name=l27 lab=ISQ2}
C {lab_pin.sym} 1780 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 200 0 0 {name=QOd model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 170 0 1 {name=l29 lab=COUT}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=PGAIN}
C {lab_pin.sym} 2040 230 0 1 {name=l31 lab=ISQ2}
C {lab_pin.sym} 2040 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 200 0 0 {name=MN1 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.7u pd=40.7u}
C {lab_pin.sym} 2300 170 0 1 {name=l33 lab=ISUM}
C {lab_pin.sym} 2260 200 0 0 {name=l34 lab=GATEF}
C {lab_pin.sym} 2300 230 0 1 {name=l35 lab=COUT}
C {lab_pin.sym} 2300 200 0 1 {name=l36 lab=VSS}
T {cascode into ISUM} 2260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2540 200 0 0 {name=QAa model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 170 0 1 {name=l37 lab=PGAIN}
C {lab_pin.sym} 2520 200 0 0 {name=l38 lab=PGAIN}
C {lab_pin.sym} 2560 230 0 1 {name=l39 lab=MTAIL}
C {lab_pin.sym} 2560 200 0 1 {name=l40 lab=VSS}
T {diode carrying I_a} 2520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QAb model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 370 0 1 {name=l41 lab=PGAIN}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=PGAIN}
C {lab_pin.sym} 220 430 0 1 {name=l43 lab=MTAIL}
C {lab_pin.sym} 220 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=QAc model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 370 0 1 {name=l45 lab=PGAIN}
C {lab_pin.sym} 440 400 0 0 {name=l46 lab=PGAIN}
C {lab_pin.sym} 480 430 0 1 {name=l47 lab=MTAIL}
C {lab_pin.sym} 480 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QAd model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 370 0 1 {name=l49 lab=PGAIN}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=PGAIN}
C {lab_pin.sym} 740 430 0 1 {name=l51 lab=MTAIL}
C {lab_pin.sym} 740 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 400 0 0 {name=QBa model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 370 0 1 {name=l53 lab=PBASE}
C {lab_pin.sym} 960 400 0 0 {name=l54 lab=PBASE}
C {lab_pin.sym} 1000 430 0 1 {name=l55 lab=MTAIL}
C {lab_pin.sym} 1000 400 0 1 {name=l56 lab=VSS}
T {diode carrying I_b} 960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 400 0 0 {name=QBb model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 370 0 1 {name=l57 lab=PBASE}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=PBASE}
C {lab_pin.sym} 1260 430 0 1 {name=l59 lab=MTAIL}
C {lab_pin.sym} 1260 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QBc model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 370 0 1 {name=l61 lab=PBASE}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=PBASE}
C {lab_pin.sym} 1520 430 0 1 {name=l63 lab=MTAIL}
C {lab_pin.sym} 1520 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 400 0 0 {name=QBd model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 370 0 1 {name=l65 lab=PBASE}
C {lab_pin.sym} 1740 400 0 0 {name=l66 lab=PBASE}
C {lab_pin.sym} 1780 430 0 1 {name=l67 lab=MTAIL}
C {lab_pin.sym} 1780 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 400 0 0 {name=MP2 l=4u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=9.52p ps=56.7u pd=56.7u}
C {lab_pin.sym} 2040 370 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2000 400 0 0 {name=l70 lab=IZN_VG}
C {lab_pin.sym} 2040 430 0 1 {name=l71 lab=PGAIN}
C {lab_pin.sym} 2040 400 0 1 {name=l72 lab=VDDA}
T {I_a = 7 uA} 2000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 400 0 0 {name=MN2 l=4u w=34u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.6p ad=11.6p ps=68.7u pd=68.7u}
C {lab_pin.sym} 2300 370 0 1 {name=l73 lab=MTAIL}
C {lab_pin.sym} 2260 400 0 0 {name=l74 lab=IZP_VG}
C {lab_pin.sym} 2300 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2300 400 0 1 {name=l76 lab=VSS}
T {tail I_a + I_b = 17 uA} 2260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 400 0 0 {name=MN3 l=1u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.2p ad=27.2p ps=161u pd=161u}
C {lab_pin.sym} 2560 370 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 2520 400 0 0 {name=l78 lab=GATEF}
C {lab_pin.sym} 2560 430 0 1 {name=l79 lab=PBASE}
C {lab_pin.sym} 2560 400 0 1 {name=l80 lab=VSS}
T {follower, 15 to 65 uA} 2520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP3 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.7u pd=80.7u}
C {lab_pin.sym} 220 570 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 180 600 0 0 {name=l82 lab=IZN_VG}
C {lab_pin.sym} 220 630 0 1 {name=l83 lab=GATEF}
C {lab_pin.sym} 220 600 0 1 {name=l84 lab=VDDA}
T {10 uA into replica stack, wide for headroom at 3.0 V} 180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MN4 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.7u pd=40.7u}
C {lab_pin.sym} 480 570 0 1 {name=l85 lab=GATEF}
C {lab_pin.sym} 440 600 0 0 {name=l86 lab=GATEF}
C {lab_pin.sym} 480 630 0 1 {name=l87 lab=REPL}
C {lab_pin.sym} 480 600 0 1 {name=l88 lab=VSS}
T {follower replica at its mean density} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=QR1a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 570 0 1 {name=l89 lab=REPL}
C {lab_pin.sym} 700 600 0 0 {name=l90 lab=REPL}
C {lab_pin.sym} 740 630 0 1 {name=l91 lab=REPM}
C {lab_pin.sym} 740 600 0 1 {name=l92 lab=VSS}
T {replica of QI} 700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 600 0 0 {name=QR1b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 570 0 1 {name=l93 lab=REPL}
C {lab_pin.sym} 960 600 0 0 {name=l94 lab=REPL}
C {lab_pin.sym} 1000 630 0 1 {name=l95 lab=REPM}
C {lab_pin.sym} 1000 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 600 0 0 {name=QR1c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 570 0 1 {name=l97 lab=REPL}
C {lab_pin.sym} 1220 600 0 0 {name=l98 lab=REPL}
C {lab_pin.sym} 1260 630 0 1 {name=l99 lab=REPM}
C {lab_pin.sym} 1260 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QR1d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 570 0 1 {name=l101 lab=REPL}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=REPL}
C {lab_pin.sym} 1520 630 0 1 {name=l103 lab=REPM}
C {lab_pin.sym} 1520 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 600 0 0 {name=QR2a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 570 0 1 {name=l105 lab=REPM}
C {lab_pin.sym} 1740 600 0 0 {name=l106 lab=REPM}
C {lab_pin.sym} 1780 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1780 600 0 1 {name=l108 lab=VSS}
T {replica of the expamp output element} 1740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 600 0 0 {name=QR2b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 570 0 1 {name=l109 lab=REPM}
C {lab_pin.sym} 2000 600 0 0 {name=l110 lab=REPM}
C {lab_pin.sym} 2040 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2040 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 600 0 0 {name=QR2c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 570 0 1 {name=l113 lab=REPM}
C {lab_pin.sym} 2260 600 0 0 {name=l114 lab=REPM}
C {lab_pin.sym} 2300 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2300 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 600 0 0 {name=QR2d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 570 0 1 {name=l117 lab=REPM}
C {lab_pin.sym} 2520 600 0 0 {name=l118 lab=REPM}
C {lab_pin.sym} 2560 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2560 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MP1 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.7u pd=80.7u}
C {lab_pin.sym} 220 770 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 180 800 0 0 {name=l122 lab=IZN_VG}
C {lab_pin.sym} 220 830 0 1 {name=l123 lab=IZN_VG}
C {lab_pin.sym} 220 800 0 1 {name=l124 lab=VDDA}
T {PMOS reference diode, 10 uA} 180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 800 0 0 {name=MN5 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.7u pd=40.7u}
C {lab_pin.sym} 480 770 0 1 {name=l125 lab=IZP_VG}
C {lab_pin.sym} 440 800 0 0 {name=l126 lab=IZP_VG}
C {lab_pin.sym} 480 830 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 480 800 0 1 {name=l128 lab=VSS}
T {NMOS reference diode, 10 uA} 440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 770 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 700 800 0 0 {name=l130 lab=ENH}
C {lab_pin.sym} 740 830 0 1 {name=l131 lab=IZN_VG}
C {lab_pin.sym} 740 800 0 1 {name=l132 lab=VDDA}
T {parks PMOS gates high} 700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 800 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 770 0 1 {name=l133 lab=IZP_VG}
C {lab_pin.sym} 960 800 0 0 {name=l134 lab=ENBH}
C {lab_pin.sym} 1000 830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1000 800 0 1 {name=l136 lab=VSS}
T {parks NMOS gates low} 960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 800 0 0 {name=MN7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1260 770 0 1 {name=l137 lab=GATEF}
C {lab_pin.sym} 1220 800 0 0 {name=l138 lab=ENBH}
C {lab_pin.sym} 1260 830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1260 800 0 1 {name=l140 lab=VSS}
T {parks follower gate} 1220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 770 0 1 {name=l141 lab=PBASE}
C {lab_pin.sym} 1480 800 0 0 {name=l142 lab=ENBH}
C {lab_pin.sym} 1520 830 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l144 lab=VSS}
T {parks P and ISQ2} 1480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 800 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 770 0 1 {name=l145 lab=PGAIN}
C {lab_pin.sym} 1740 800 0 0 {name=l146 lab=ENBH}
C {lab_pin.sym} 1780 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1780 800 0 1 {name=l148 lab=VSS}
T {parks P'} 1740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 800 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 770 0 1 {name=l149 lab=COUT}
C {lab_pin.sym} 2000 800 0 0 {name=l150 lab=ENBH}
C {lab_pin.sym} 2040 830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2040 800 0 1 {name=l152 lab=VSS}
T {parks QO collector} 2000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 800 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2300 770 0 1 {name=l153 lab=MTAIL}
C {lab_pin.sym} 2260 800 0 0 {name=l154 lab=ENBH}
C {lab_pin.sym} 2300 830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2300 800 0 1 {name=l156 lab=VSS}
T {parks tail node} 2260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2540 800 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2540 770 0 0 {name=l157 lab=ISQ2}
C {lab_pin.sym} 2540 830 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l159 lab=PBASE}
C {lab_pin.sym} 200 1030 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1000 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l161 lab=PGAIN}
C {lab_pin.sym} 460 1030 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1000 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l163 lab=MTAIL}
C {lab_pin.sym} 720 1030 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1000 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l165 lab=COUT}
C {lab_pin.sym} 980 1030 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1000 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 970 0 0 {name=l167 lab=ISUM}
C {lab_pin.sym} 1240 1030 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l169 lab=GATEF}
C {lab_pin.sym} 1500 1030 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1000 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 970 0 0 {name=l171 lab=IZN_VG}
C {lab_pin.sym} 1760 1030 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 1000 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l173 lab=IZP_VG}
C {lab_pin.sym} 2020 1030 0 0 {name=l174 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vgmirror: translinear variable-gain mirror, g = I_a / I_b with a PTAT tail, 7-bit DAC on I_a} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=ENBH}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=IZN_VG}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=IUP_VG}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ISQ2}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=ISUM}
C {ipin.sym} -300 20 0 0 {name=p9 lab=D0H}
C {ipin.sym} -300 60 0 0 {name=p10 lab=D1H}
C {ipin.sym} -300 100 0 0 {name=p11 lab=D2H}
C {ipin.sym} -300 140 0 0 {name=p12 lab=D3H}
C {ipin.sym} -300 180 0 0 {name=p13 lab=D4H}
C {ipin.sym} -300 220 0 0 {name=p14 lab=D5H}
C {ipin.sym} -300 260 0 0 {name=p15 lab=D6H}
C {ipin.sym} -300 300 0 0 {name=p16 lab=D0BH}
C {ipin.sym} -300 340 0 0 {name=p17 lab=D1BH}
C {ipin.sym} -300 380 0 0 {name=p18 lab=D2BH}
C {ipin.sym} -300 420 0 0 {name=p19 lab=D3BH}
C {ipin.sym} -300 460 0 0 {name=p20 lab=D4BH}
C {ipin.sym} -300 500 0 0 {name=p21 lab=D5BH}
C {ipin.sym} -300 540 0 0 {name=p22 lab=D6BH}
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
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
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
T {diode carrying I_b - I_a} 960 445 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 400 0 0 {name=MN2 l=4u w=33.12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.26p ad=11.26p ps=66.92u pd=66.92u}
C {lab_pin.sym} 2040 370 0 1 {name=l69 lab=MTAIL}
C {lab_pin.sym} 2000 400 0 0 {name=l70 lab=IUP_VG}
C {lab_pin.sym} 2040 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2040 400 0 1 {name=l72 lab=VSS}
T {tail I_b = 1.66 I_U, g = 0.415 at code 64 as before} 2000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 400 0 0 {name=MN3 l=1u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.2p ad=27.2p ps=160.7u pd=160.7u}
C {lab_pin.sym} 2300 370 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2260 400 0 0 {name=l74 lab=GATEF}
C {lab_pin.sym} 2300 430 0 1 {name=l75 lab=PBASE}
C {lab_pin.sym} 2300 400 0 1 {name=l76 lab=VSS}
T {follower, 15 to 65 uA, also takes the dumped DAC current} 2260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 400 0 0 {name=MP3 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {lab_pin.sym} 2560 430 0 1 {name=l77 lab=GATEF}
C {lab_pin.sym} 2520 400 0 0 {name=l78 lab=IZN_VG}
C {lab_pin.sym} 2560 370 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 2560 400 0 1 {name=l80 lab=VDDA}
T {10 uA into replica stack, wide for headroom at 3.0 V} 2520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MN4 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 220 570 0 1 {name=l81 lab=GATEF}
C {lab_pin.sym} 180 600 0 0 {name=l82 lab=GATEF}
C {lab_pin.sym} 220 630 0 1 {name=l83 lab=REPL}
C {lab_pin.sym} 220 600 0 1 {name=l84 lab=VSS}
T {follower replica at its mean density} 180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=QR1a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 570 0 1 {name=l85 lab=REPL}
C {lab_pin.sym} 440 600 0 0 {name=l86 lab=REPL}
C {lab_pin.sym} 480 630 0 1 {name=l87 lab=REPM}
C {lab_pin.sym} 480 600 0 1 {name=l88 lab=VSS}
T {replica of QI} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=QR1b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 570 0 1 {name=l89 lab=REPL}
C {lab_pin.sym} 700 600 0 0 {name=l90 lab=REPL}
C {lab_pin.sym} 740 630 0 1 {name=l91 lab=REPM}
C {lab_pin.sym} 740 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 600 0 0 {name=QR1c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 570 0 1 {name=l93 lab=REPL}
C {lab_pin.sym} 960 600 0 0 {name=l94 lab=REPL}
C {lab_pin.sym} 1000 630 0 1 {name=l95 lab=REPM}
C {lab_pin.sym} 1000 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 600 0 0 {name=QR1d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 570 0 1 {name=l97 lab=REPL}
C {lab_pin.sym} 1220 600 0 0 {name=l98 lab=REPL}
C {lab_pin.sym} 1260 630 0 1 {name=l99 lab=REPM}
C {lab_pin.sym} 1260 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QR2a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 570 0 1 {name=l101 lab=REPM}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=REPM}
C {lab_pin.sym} 1520 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l104 lab=VSS}
T {replica of the expamp output element} 1480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 600 0 0 {name=QR2b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 570 0 1 {name=l105 lab=REPM}
C {lab_pin.sym} 1740 600 0 0 {name=l106 lab=REPM}
C {lab_pin.sym} 1780 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1780 600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 600 0 0 {name=QR2c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 570 0 1 {name=l109 lab=REPM}
C {lab_pin.sym} 2000 600 0 0 {name=l110 lab=REPM}
C {lab_pin.sym} 2040 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2040 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 600 0 0 {name=QR2d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 570 0 1 {name=l113 lab=REPM}
C {lab_pin.sym} 2260 600 0 0 {name=l114 lab=REPM}
C {lab_pin.sym} 2300 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2300 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 600 0 0 {name=MP1 l=20u w=194u ng=194 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.16p ad=36.86p ps=270.32u pd=267.72u}
C {lab_pin.sym} 2560 630 0 1 {name=l117 lab=IZN_VG}
C {lab_pin.sym} 2520 600 0 0 {name=l118 lab=IZN_VG}
C {lab_pin.sym} 2560 570 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 2560 600 0 1 {name=l120 lab=VDDA}
T {PMOS reference diode, 10 uA, 194 fingers of the DAC unit so I_a / I_Z holds over temperature} 2520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MN5 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 220 770 0 1 {name=l121 lab=IUP_VG}
C {lab_pin.sym} 180 800 0 0 {name=l122 lab=IUP_VG}
C {lab_pin.sym} 220 830 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l124 lab=VSS}
T {NMOS diode for I_U, 10 uA} 180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=MPF l=20u w=69.33u ng=69 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.32p ad=13.32p ps=96.85u pd=96.85u}
C {lab_pin.sym} 480 830 0 1 {name=l125 lab=PGAIN}
C {lab_pin.sym} 440 800 0 0 {name=l126 lab=IZN_VG}
C {lab_pin.sym} 480 770 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 480 800 0 1 {name=l128 lab=VDDA}
T {fixed 0.52 I_a,nom, 69.3 units in 69 fingers} 440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MPD0 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 830 0 1 {name=l129 lab=BIT0}
C {lab_pin.sym} 700 800 0 0 {name=l130 lab=IZN_VG}
C {lab_pin.sym} 740 770 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 740 800 0 1 {name=l132 lab=VDDA}
T {LSB 52 nA, 1u / 20u for 0.7 % sigma} 700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 800 0 0 {name=MPD1 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1000 830 0 1 {name=l133 lab=BIT1}
C {lab_pin.sym} 960 800 0 0 {name=l134 lab=IZN_VG}
C {lab_pin.sym} 1000 770 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 1000 800 0 1 {name=l136 lab=VDDA}
T {2 fingers of the unit} 960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 800 0 0 {name=MPD2 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 1260 830 0 1 {name=l137 lab=BIT2}
C {lab_pin.sym} 1220 800 0 0 {name=l138 lab=IZN_VG}
C {lab_pin.sym} 1260 770 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 1260 800 0 1 {name=l140 lab=VDDA}
T {4 fingers of the unit} 1220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MPD3 l=20u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {lab_pin.sym} 1520 830 0 1 {name=l141 lab=BIT3}
C {lab_pin.sym} 1480 800 0 0 {name=l142 lab=IZN_VG}
C {lab_pin.sym} 1520 770 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 1520 800 0 1 {name=l144 lab=VDDA}
T {8 fingers of the unit} 1480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=MPD4 l=20u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.34p ad=3.04p ps=24.68u pd=22.08u}
C {lab_pin.sym} 1780 830 0 1 {name=l145 lab=BIT4}
C {lab_pin.sym} 1740 800 0 0 {name=l146 lab=IZN_VG}
C {lab_pin.sym} 1780 770 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 1780 800 0 1 {name=l148 lab=VDDA}
T {16 fingers of the unit} 1740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 800 0 0 {name=MPD5 l=20u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.38p ad=6.08p ps=46.76u pd=44.16u}
C {lab_pin.sym} 2040 830 0 1 {name=l149 lab=BIT5}
C {lab_pin.sym} 2000 800 0 0 {name=l150 lab=IZN_VG}
C {lab_pin.sym} 2040 770 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 2040 800 0 1 {name=l152 lab=VDDA}
T {32 fingers of the unit} 2000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 800 0 0 {name=MPD6 l=20u w=64u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.46p ad=12.16p ps=90.92u pd=88.32u}
C {lab_pin.sym} 2300 830 0 1 {name=l153 lab=BIT6}
C {lab_pin.sym} 2260 800 0 0 {name=l154 lab=IZN_VG}
C {lab_pin.sym} 2300 770 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 2300 800 0 1 {name=l156 lab=VDDA}
T {64 fingers of the unit} 2260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 800 0 0 {name=MPS0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2560 830 0 1 {name=l157 lab=PGAIN}
C {lab_pin.sym} 2520 800 0 0 {name=l158 lab=D0BH}
C {lab_pin.sym} 2560 770 0 1 {name=l159 lab=BIT0}
C {lab_pin.sym} 2560 800 0 1 {name=l160 lab=VDDA}
T {steered at the drain, on into P'} 2520 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPT0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 1030 0 1 {name=l161 lab=PBASE}
C {lab_pin.sym} 180 1000 0 0 {name=l162 lab=D0H}
C {lab_pin.sym} 220 970 0 1 {name=l163 lab=BIT0}
C {lab_pin.sym} 220 1000 0 1 {name=l164 lab=VDDA}
T {off into P, within 50 mV of P'} 180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1000 0 0 {name=MPS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 1030 0 1 {name=l165 lab=PGAIN}
C {lab_pin.sym} 440 1000 0 0 {name=l166 lab=D1BH}
C {lab_pin.sym} 480 970 0 1 {name=l167 lab=BIT1}
C {lab_pin.sym} 480 1000 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=MPT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1030 0 1 {name=l169 lab=PBASE}
C {lab_pin.sym} 700 1000 0 0 {name=l170 lab=D1H}
C {lab_pin.sym} 740 970 0 1 {name=l171 lab=BIT1}
C {lab_pin.sym} 740 1000 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1000 0 0 {name=MPS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 1030 0 1 {name=l173 lab=PGAIN}
C {lab_pin.sym} 960 1000 0 0 {name=l174 lab=D2BH}
C {lab_pin.sym} 1000 970 0 1 {name=l175 lab=BIT2}
C {lab_pin.sym} 1000 1000 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=MPT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1260 1030 0 1 {name=l177 lab=PBASE}
C {lab_pin.sym} 1220 1000 0 0 {name=l178 lab=D2H}
C {lab_pin.sym} 1260 970 0 1 {name=l179 lab=BIT2}
C {lab_pin.sym} 1260 1000 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MPS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 1030 0 1 {name=l181 lab=PGAIN}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=D3BH}
C {lab_pin.sym} 1520 970 0 1 {name=l183 lab=BIT3}
C {lab_pin.sym} 1520 1000 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1000 0 0 {name=MPT3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 1030 0 1 {name=l185 lab=PBASE}
C {lab_pin.sym} 1740 1000 0 0 {name=l186 lab=D3H}
C {lab_pin.sym} 1780 970 0 1 {name=l187 lab=BIT3}
C {lab_pin.sym} 1780 1000 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1000 0 0 {name=MPS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 1030 0 1 {name=l189 lab=PGAIN}
C {lab_pin.sym} 2000 1000 0 0 {name=l190 lab=D4BH}
C {lab_pin.sym} 2040 970 0 1 {name=l191 lab=BIT4}
C {lab_pin.sym} 2040 1000 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 1000 0 0 {name=MPT4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2300 1030 0 1 {name=l193 lab=PBASE}
C {lab_pin.sym} 2260 1000 0 0 {name=l194 lab=D4H}
C {lab_pin.sym} 2300 970 0 1 {name=l195 lab=BIT4}
C {lab_pin.sym} 2300 1000 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 1000 0 0 {name=MPS5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2560 1030 0 1 {name=l197 lab=PGAIN}
C {lab_pin.sym} 2520 1000 0 0 {name=l198 lab=D5BH}
C {lab_pin.sym} 2560 970 0 1 {name=l199 lab=BIT5}
C {lab_pin.sym} 2560 1000 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MPT5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 1230 0 1 {name=l201 lab=PBASE}
C {lab_pin.sym} 180 1200 0 0 {name=l202 lab=D5H}
C {lab_pin.sym} 220 1170 0 1 {name=l203 lab=BIT5}
C {lab_pin.sym} 220 1200 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1200 0 0 {name=MPS6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 1230 0 1 {name=l205 lab=PGAIN}
C {lab_pin.sym} 440 1200 0 0 {name=l206 lab=D6BH}
C {lab_pin.sym} 480 1170 0 1 {name=l207 lab=BIT6}
C {lab_pin.sym} 480 1200 0 1 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1200 0 0 {name=MPT6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1230 0 1 {name=l209 lab=PBASE}
C {lab_pin.sym} 700 1200 0 0 {name=l210 lab=D6H}
C {lab_pin.sym} 740 1170 0 1 {name=l211 lab=BIT6}
C {lab_pin.sym} 740 1200 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1200 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 1230 0 1 {name=l213 lab=IZN_VG}
C {lab_pin.sym} 960 1200 0 0 {name=l214 lab=ENH}
C {lab_pin.sym} 1000 1170 0 1 {name=l215 lab=VDDA}
C {lab_pin.sym} 1000 1200 0 1 {name=l216 lab=VDDA}
T {parks PMOS gates high} 960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1200 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1260 1170 0 1 {name=l217 lab=IUP_VG}
C {lab_pin.sym} 1220 1200 0 0 {name=l218 lab=ENBH}
C {lab_pin.sym} 1260 1230 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1260 1200 0 1 {name=l220 lab=VSS}
T {parks NMOS gates low} 1220 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MN7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 1170 0 1 {name=l221 lab=GATEF}
C {lab_pin.sym} 1480 1200 0 0 {name=l222 lab=ENBH}
C {lab_pin.sym} 1520 1230 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l224 lab=VSS}
T {parks follower gate} 1480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1200 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 1170 0 1 {name=l225 lab=PBASE}
C {lab_pin.sym} 1740 1200 0 0 {name=l226 lab=ENBH}
C {lab_pin.sym} 1780 1230 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1780 1200 0 1 {name=l228 lab=VSS}
T {parks P and ISQ2} 1740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1200 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 1170 0 1 {name=l229 lab=PGAIN}
C {lab_pin.sym} 2000 1200 0 0 {name=l230 lab=ENBH}
C {lab_pin.sym} 2040 1230 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2040 1200 0 1 {name=l232 lab=VSS}
T {parks P'} 2000 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1200 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2300 1170 0 1 {name=l233 lab=COUT}
C {lab_pin.sym} 2260 1200 0 0 {name=l234 lab=ENBH}
C {lab_pin.sym} 2300 1230 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2300 1200 0 1 {name=l236 lab=VSS}
T {parks QO collector} 2260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 1200 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2560 1170 0 1 {name=l237 lab=MTAIL}
C {lab_pin.sym} 2520 1200 0 0 {name=l238 lab=ENBH}
C {lab_pin.sym} 2560 1230 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2560 1200 0 1 {name=l240 lab=VSS}
T {parks tail node} 2520 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l241 lab=ISQ2}
C {lab_pin.sym} 200 1430 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1400 0 0 {name=C2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l243 lab=PBASE}
C {lab_pin.sym} 460 1430 0 0 {name=l244 lab=VSS}
T {DAC drains on P and P'} 440 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=C3 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l245 lab=PGAIN}
C {lab_pin.sym} 720 1430 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1400 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l247 lab=MTAIL}
C {lab_pin.sym} 980 1430 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1400 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1240 1370 0 0 {name=l249 lab=COUT}
C {lab_pin.sym} 1240 1430 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l251 lab=ISUM}
C {lab_pin.sym} 1500 1430 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 1370 0 0 {name=l253 lab=GATEF}
C {lab_pin.sym} 1760 1430 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 1400 0 0 {name=C8 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l255 lab=IZN_VG}
C {lab_pin.sym} 2020 1430 0 0 {name=l256 lab=VSS}
T {across the DAC array} 2000 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 1400 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2280 1370 0 0 {name=l257 lab=IUP_VG}
C {lab_pin.sym} 2280 1430 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2540 1400 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 0 {name=l259 lab=BIT0}
C {lab_pin.sym} 2540 1430 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l261 lab=BIT1}
C {lab_pin.sym} 200 1630 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1600 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l263 lab=BIT2}
C {lab_pin.sym} 460 1630 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1600 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l265 lab=BIT3}
C {lab_pin.sym} 720 1630 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1600 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l267 lab=BIT4}
C {lab_pin.sym} 980 1630 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1600 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1570 0 0 {name=l269 lab=BIT5}
C {lab_pin.sym} 1240 1630 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l271 lab=BIT6}
C {lab_pin.sym} 1500 1630 0 0 {name=l272 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {squarer: four-element npn13G2 translinear loop, two output elements with PTAT pedestal sinks, loop and I_sq1 element of 16 units} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ENH}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=ENBH}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=IUP_SQ}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=ITRI}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ISQ1}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=ISQ2}
C {opin.sym} -300 20 0 0 {name=p9 lab=SQBUF_O}
C {ipin.sym} -300 60 0 0 {name=p10 lab=SQBUF_I}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=ITRI}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ITRI}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=STACK}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {input diode, I_tri, 16 units with Q1e to Q1p} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 170 0 1 {name=l5 lab=ITRI}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=ITRI}
C {lab_pin.sym} 480 230 0 1 {name=l7 lab=STACK}
C {lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 170 0 1 {name=l9 lab=ITRI}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=ITRI}
C {lab_pin.sym} 740 230 0 1 {name=l11 lab=STACK}
C {lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 200 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=ITRI}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=ITRI}
C {lab_pin.sym} 1000 230 0 1 {name=l15 lab=STACK}
C {lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 170 0 1 {name=l17 lab=STACK}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=STACK}
C {lab_pin.sym} 1260 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
T {input diode, I_tri, 16 units with Q2e to Q2p} 1220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=STACK}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=STACK}
C {lab_pin.sym} 1520 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 170 0 1 {name=l25 lab=STACK}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=STACK}
C {lab_pin.sym} 1780 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 200 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 170 0 1 {name=l29 lab=STACK}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=STACK}
C {lab_pin.sym} 2040 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2040 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 200 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 170 0 1 {name=l33 lab=C3}
C {lab_pin.sym} 2260 200 0 0 {name=l34 lab=ITRI}
C {lab_pin.sym} 2300 230 0 1 {name=l35 lab=BASE4}
C {lab_pin.sym} 2300 200 0 1 {name=l36 lab=VSS}
T {follower, I_B, 16 units with Q3e to Q3p, so the loop gain holds 2.5 % sigma} 2260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2540 200 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 170 0 1 {name=l37 lab=C3}
C {lab_pin.sym} 2520 200 0 0 {name=l38 lab=ITRI}
C {lab_pin.sym} 2560 230 0 1 {name=l39 lab=BASE4}
C {lab_pin.sym} 2560 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 370 0 1 {name=l41 lab=C3}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=ITRI}
C {lab_pin.sym} 220 430 0 1 {name=l43 lab=BASE4}
C {lab_pin.sym} 220 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=Q3d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 370 0 1 {name=l45 lab=C3}
C {lab_pin.sym} 440 400 0 0 {name=l46 lab=ITRI}
C {lab_pin.sym} 480 430 0 1 {name=l47 lab=BASE4}
C {lab_pin.sym} 480 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 370 0 1 {name=l49 lab=ISQ1}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=BASE4}
C {lab_pin.sym} 740 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l52 lab=VSS}
T {output to expamp, 16 units with Q4e to Q4p, sets E_p with the loop} 700 445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 400 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 370 0 1 {name=l53 lab=ISQ1}
C {lab_pin.sym} 960 400 0 0 {name=l54 lab=BASE4}
C {lab_pin.sym} 1000 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 400 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 370 0 1 {name=l57 lab=ISQ1}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=BASE4}
C {lab_pin.sym} 1260 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1260 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 370 0 1 {name=l61 lab=ISQ1}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=BASE4}
C {lab_pin.sym} 1520 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 400 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 370 0 1 {name=l65 lab=ISQ2}
C {lab_pin.sym} 1740 400 0 0 {name=l66 lab=BASE4}
C {lab_pin.sym} 1780 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1780 400 0 1 {name=l68 lab=VSS}
T {output to vgmirror, 16 units with Q5e to Q5p, because the split pair of vgmirror has a gain below one} 1740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 400 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 370 0 1 {name=l69 lab=ISQ2}
C {lab_pin.sym} 2000 400 0 0 {name=l70 lab=BASE4}
C {lab_pin.sym} 2040 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2040 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 400 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 370 0 1 {name=l73 lab=ISQ2}
C {lab_pin.sym} 2260 400 0 0 {name=l74 lab=BASE4}
C {lab_pin.sym} 2300 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2300 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 400 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 370 0 1 {name=l77 lab=ISQ2}
C {lab_pin.sym} 2520 400 0 0 {name=l78 lab=BASE4}
C {lab_pin.sym} 2560 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2560 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MN1 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.7u pd=32.7u}
C {lab_pin.sym} 220 570 0 1 {name=l81 lab=IUP_SQ}
C {lab_pin.sym} 180 600 0 0 {name=l82 lab=IUP_SQ}
C {lab_pin.sym} 220 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l84 lab=VSS}
T {reference, 10 uA at long L} 180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MN3 l=4u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=26.3u pd=26.3u}
C {lab_pin.sym} 480 570 0 1 {name=l85 lab=ISQ1}
C {lab_pin.sym} 440 600 0 0 {name=l86 lab=IUP_SQ}
C {lab_pin.sym} 480 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 480 600 0 1 {name=l88 lab=VSS}
T {pedestal I_0 = 8 uA} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MN4 l=4u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=26.3u pd=26.3u}
C {lab_pin.sym} 740 570 0 1 {name=l89 lab=ISQ2}
C {lab_pin.sym} 700 600 0 0 {name=l90 lab=IUP_SQ}
C {lab_pin.sym} 740 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l92 lab=VSS}
T {pedestal I_0 = 8 uA} 700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 600 0 0 {name=MN5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1000 570 0 1 {name=l93 lab=BIASP}
C {lab_pin.sym} 960 600 0 0 {name=l94 lab=IUP_SQ}
C {lab_pin.sym} 1000 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=l96 lab=VSS}
T {2.5 uA to PMOS diode} 960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 600 0 0 {name=MP1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.7u pd=32.7u}
C {lab_pin.sym} 1260 570 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1220 600 0 0 {name=l98 lab=BIASP}
C {lab_pin.sym} 1260 630 0 1 {name=l99 lab=BIASP}
C {lab_pin.sym} 1260 600 0 1 {name=l100 lab=VDDA}
T {PMOS diode, 2.5 uA} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MP2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.7u pd=32.7u}
C {lab_pin.sym} 1520 570 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=BIASP}
C {lab_pin.sym} 1520 630 0 1 {name=l103 lab=CASN}
C {lab_pin.sym} 1520 600 0 1 {name=l104 lab=VDDA}
T {2.5 uA into replica stack, wide for headroom} 1480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 600 0 0 {name=MN6 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1780 570 0 1 {name=l105 lab=CASN}
C {lab_pin.sym} 1740 600 0 0 {name=l106 lab=CASN}
C {lab_pin.sym} 1780 630 0 1 {name=l107 lab=REPL}
C {lab_pin.sym} 1780 600 0 1 {name=l108 lab=VSS}
T {replica of MN7 at half its density, so C3 sits 30 mV lower and Q3 stays below 1.3 V at wake-up} 1740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 600 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 570 0 1 {name=l109 lab=REPL}
C {lab_pin.sym} 2000 600 0 0 {name=l110 lab=REPL}
C {lab_pin.sym} 2040 630 0 1 {name=l111 lab=REPM}
C {lab_pin.sym} 2040 600 0 1 {name=l112 lab=VSS}
T {replica diode, C3 tracks ITRI} 2000 645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2280 600 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 570 0 1 {name=l113 lab=REPL}
C {lab_pin.sym} 2260 600 0 0 {name=l114 lab=REPL}
C {lab_pin.sym} 2300 630 0 1 {name=l115 lab=REPM}
C {lab_pin.sym} 2300 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 600 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 570 0 1 {name=l117 lab=REPL}
C {lab_pin.sym} 2520 600 0 0 {name=l118 lab=REPL}
C {lab_pin.sym} 2560 630 0 1 {name=l119 lab=REPM}
C {lab_pin.sym} 2560 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 770 0 1 {name=l121 lab=REPL}
C {lab_pin.sym} 180 800 0 0 {name=l122 lab=REPL}
C {lab_pin.sym} 220 830 0 1 {name=l123 lab=REPM}
C {lab_pin.sym} 220 800 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 800 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 770 0 1 {name=l125 lab=REPM}
C {lab_pin.sym} 440 800 0 0 {name=l126 lab=REPM}
C {lab_pin.sym} 480 830 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 480 800 0 1 {name=l128 lab=VSS}
T {replica diode} 440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 770 0 1 {name=l129 lab=REPM}
C {lab_pin.sym} 700 800 0 0 {name=l130 lab=REPM}
C {lab_pin.sym} 740 830 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 740 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 800 0 0 {name=Q7c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 770 0 1 {name=l133 lab=REPM}
C {lab_pin.sym} 960 800 0 0 {name=l134 lab=REPM}
C {lab_pin.sym} 1000 830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1000 800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 800 0 0 {name=Q7d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 770 0 1 {name=l137 lab=REPM}
C {lab_pin.sym} 1220 800 0 0 {name=l138 lab=REPM}
C {lab_pin.sym} 1260 830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1260 800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MN7 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 1520 770 0 1 {name=l141 lab=SQBUF_O}
C {lab_pin.sym} 1480 800 0 0 {name=l142 lab=CASN}
C {lab_pin.sym} 1520 830 0 1 {name=l143 lab=C3}
C {lab_pin.sym} 1520 800 0 1 {name=l144 lab=VSS}
T {cascode holds Q3 V_CE near one V_BE} 1480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=MP4 l=4u w=31.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.7p ad=10.7p ps=63.6u pd=63.6u}
C {lab_pin.sym} 1780 770 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 1740 800 0 0 {name=l146 lab=BIASP}
C {lab_pin.sym} 1780 830 0 1 {name=l147 lab=SQBUF_O}
C {lab_pin.sym} 1780 800 0 1 {name=l148 lab=VDDA}
T {I_B = 5 uA into Q3 collector} 1740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 800 0 0 {name=MN2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 770 0 1 {name=l149 lab=BASE4}
C {lab_pin.sym} 2000 800 0 0 {name=l150 lab=SQBUF_I}
C {lab_pin.sym} 2040 830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2040 800 0 1 {name=l152 lab=VSS}
T {servo sink, long L lifts its gate above C3} 2000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 800 0 0 {name=CC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 770 0 0 {name=l153 lab=SQBUF_O}
C {lab_pin.sym} 2280 830 0 0 {name=l154 lab=VSS}
T {servo compensation, 0.34 pF} 2260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 800 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2560 770 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 2520 800 0 0 {name=l156 lab=ENH}
C {lab_pin.sym} 2560 830 0 1 {name=l157 lab=BIASP}
C {lab_pin.sym} 2560 800 0 1 {name=l158 lab=VDDA}
T {parks PMOS gates high} 2520 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 970 0 1 {name=l159 lab=IUP_SQ}
C {lab_pin.sym} 180 1000 0 0 {name=l160 lab=ENBH}
C {lab_pin.sym} 220 1030 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l162 lab=VSS}
T {parks NMOS gates low} 180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 970 0 1 {name=l163 lab=CASN}
C {lab_pin.sym} 440 1000 0 0 {name=l164 lab=ENBH}
C {lab_pin.sym} 480 1030 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 480 1000 0 1 {name=l166 lab=VSS}
T {parks cascode gate} 440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 970 0 1 {name=l167 lab=C3}
C {lab_pin.sym} 700 1000 0 0 {name=l168 lab=ENBH}
C {lab_pin.sym} 740 1030 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l170 lab=VSS}
T {parks Q3 collector} 700 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 970 0 1 {name=l171 lab=BASE4}
C {lab_pin.sym} 960 1000 0 0 {name=l172 lab=ENBH}
C {lab_pin.sym} 1000 1030 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1000 1000 0 1 {name=l174 lab=VSS}
T {parks output bases} 960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1000 0 0 {name=MN13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1260 970 0 1 {name=l175 lab=SQBUF_O}
C {lab_pin.sym} 1220 1000 0 0 {name=l176 lab=ENBH}
C {lab_pin.sym} 1260 1030 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1260 1000 0 1 {name=l178 lab=VSS}
T {parks servo gate} 1220 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MN12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 970 0 1 {name=l179 lab=REPL}
C {lab_pin.sym} 1480 1000 0 0 {name=l180 lab=ENBH}
C {lab_pin.sym} 1520 1030 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l182 lab=VSS}
T {parks replica stack} 1480 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1000 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1760 970 0 0 {name=l183 lab=ITRI}
C {lab_pin.sym} 1760 1030 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 1000 0 0 {name=C2 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l185 lab=STACK}
C {lab_pin.sym} 2020 1030 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 1000 0 0 {name=C3 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 2280 970 0 0 {name=l187 lab=BASE4}
C {lab_pin.sym} 2280 1030 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2540 1000 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l189 lab=C3}
C {lab_pin.sym} 2540 1030 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l191 lab=ISQ1}
C {lab_pin.sym} 200 1230 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1200 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l193 lab=ISQ2}
C {lab_pin.sym} 460 1230 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l195 lab=IUP_SQ}
C {lab_pin.sym} 720 1230 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1200 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l197 lab=CASN}
C {lab_pin.sym} 980 1230 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1200 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 0 {name=l199 lab=BIASP}
C {lab_pin.sym} 1240 1230 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C10 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l201 lab=SQBUF_O}
C {lab_pin.sym} 1500 1230 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1400 0 0 {name=MPF l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2820 1370 0 1 {name=l900 lab=CASN}
C {lab_pin.sym} 2780 1400 0 0 {name=l901 lab=ITRI}
C {lab_pin.sym} 2820 1430 0 1 {name=l902 lab=VSS}
C {lab_pin.sym} 2820 1400 0 1 {name=l903 lab=VDDA}
T {clamps CASN to ITRI + V_SG, so Q3 stays below 1.3 V before the triangle is up} 2760 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1700 0 0 {name=Q1e model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 1670 0 1 {name=l1000 lab=ITRI}
C {lab_pin.sym} 180 1700 0 0 {name=l1001 lab=ITRI}
C {lab_pin.sym} 220 1730 0 1 {name=l1002 lab=STACK}
C {lab_pin.sym} 220 1700 0 1 {name=l1003 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 1700 0 0 {name=Q1f model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 1670 0 1 {name=l1004 lab=ITRI}
C {lab_pin.sym} 440 1700 0 0 {name=l1005 lab=ITRI}
C {lab_pin.sym} 480 1730 0 1 {name=l1006 lab=STACK}
C {lab_pin.sym} 480 1700 0 1 {name=l1007 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1700 0 0 {name=Q1g model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 1670 0 1 {name=l1008 lab=ITRI}
C {lab_pin.sym} 700 1700 0 0 {name=l1009 lab=ITRI}
C {lab_pin.sym} 740 1730 0 1 {name=l1010 lab=STACK}
C {lab_pin.sym} 740 1700 0 1 {name=l1011 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 1700 0 0 {name=Q1h model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 1670 0 1 {name=l1012 lab=ITRI}
C {lab_pin.sym} 960 1700 0 0 {name=l1013 lab=ITRI}
C {lab_pin.sym} 1000 1730 0 1 {name=l1014 lab=STACK}
C {lab_pin.sym} 1000 1700 0 1 {name=l1015 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 1700 0 0 {name=Q1i model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 1670 0 1 {name=l1016 lab=ITRI}
C {lab_pin.sym} 1220 1700 0 0 {name=l1017 lab=ITRI}
C {lab_pin.sym} 1260 1730 0 1 {name=l1018 lab=STACK}
C {lab_pin.sym} 1260 1700 0 1 {name=l1019 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 1700 0 0 {name=Q1j model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 1670 0 1 {name=l1020 lab=ITRI}
C {lab_pin.sym} 1480 1700 0 0 {name=l1021 lab=ITRI}
C {lab_pin.sym} 1520 1730 0 1 {name=l1022 lab=STACK}
C {lab_pin.sym} 1520 1700 0 1 {name=l1023 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1700 0 0 {name=Q1k model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 1670 0 1 {name=l1024 lab=ITRI}
C {lab_pin.sym} 1740 1700 0 0 {name=l1025 lab=ITRI}
C {lab_pin.sym} 1780 1730 0 1 {name=l1026 lab=STACK}
C {lab_pin.sym} 1780 1700 0 1 {name=l1027 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 1700 0 0 {name=Q1l model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 1670 0 1 {name=l1028 lab=ITRI}
C {lab_pin.sym} 2000 1700 0 0 {name=l1029 lab=ITRI}
C {lab_pin.sym} 2040 1730 0 1 {name=l1030 lab=STACK}
C {lab_pin.sym} 2040 1700 0 1 {name=l1031 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 1700 0 0 {name=Q1m model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 1670 0 1 {name=l1032 lab=ITRI}
C {lab_pin.sym} 2260 1700 0 0 {name=l1033 lab=ITRI}
C {lab_pin.sym} 2300 1730 0 1 {name=l1034 lab=STACK}
C {lab_pin.sym} 2300 1700 0 1 {name=l1035 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 1700 0 0 {name=Q1n model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 1670 0 1 {name=l1036 lab=ITRI}
C {lab_pin.sym} 2520 1700 0 0 {name=l1037 lab=ITRI}
C {lab_pin.sym} 2560 1730 0 1 {name=l1038 lab=STACK}
C {lab_pin.sym} 2560 1700 0 1 {name=l1039 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1700 0 0 {name=Q1o model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 1670 0 1 {name=l1040 lab=ITRI}
C {lab_pin.sym} 2780 1700 0 0 {name=l1041 lab=ITRI}
C {lab_pin.sym} 2820 1730 0 1 {name=l1042 lab=STACK}
C {lab_pin.sym} 2820 1700 0 1 {name=l1043 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 1700 0 0 {name=Q1p model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 1670 0 1 {name=l1044 lab=ITRI}
C {lab_pin.sym} 3040 1700 0 0 {name=l1045 lab=ITRI}
C {lab_pin.sym} 3080 1730 0 1 {name=l1046 lab=STACK}
C {lab_pin.sym} 3080 1700 0 1 {name=l1047 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 1900 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 1870 0 1 {name=l1048 lab=STACK}
C {lab_pin.sym} 180 1900 0 0 {name=l1049 lab=STACK}
C {lab_pin.sym} 220 1930 0 1 {name=l1050 lab=VSS}
C {lab_pin.sym} 220 1900 0 1 {name=l1051 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 1900 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 1870 0 1 {name=l1052 lab=STACK}
C {lab_pin.sym} 440 1900 0 0 {name=l1053 lab=STACK}
C {lab_pin.sym} 480 1930 0 1 {name=l1054 lab=VSS}
C {lab_pin.sym} 480 1900 0 1 {name=l1055 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1900 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 1870 0 1 {name=l1056 lab=STACK}
C {lab_pin.sym} 700 1900 0 0 {name=l1057 lab=STACK}
C {lab_pin.sym} 740 1930 0 1 {name=l1058 lab=VSS}
C {lab_pin.sym} 740 1900 0 1 {name=l1059 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 1900 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 1870 0 1 {name=l1060 lab=STACK}
C {lab_pin.sym} 960 1900 0 0 {name=l1061 lab=STACK}
C {lab_pin.sym} 1000 1930 0 1 {name=l1062 lab=VSS}
C {lab_pin.sym} 1000 1900 0 1 {name=l1063 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 1900 0 0 {name=Q2i model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 1870 0 1 {name=l1064 lab=STACK}
C {lab_pin.sym} 1220 1900 0 0 {name=l1065 lab=STACK}
C {lab_pin.sym} 1260 1930 0 1 {name=l1066 lab=VSS}
C {lab_pin.sym} 1260 1900 0 1 {name=l1067 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 1900 0 0 {name=Q2j model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 1870 0 1 {name=l1068 lab=STACK}
C {lab_pin.sym} 1480 1900 0 0 {name=l1069 lab=STACK}
C {lab_pin.sym} 1520 1930 0 1 {name=l1070 lab=VSS}
C {lab_pin.sym} 1520 1900 0 1 {name=l1071 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1900 0 0 {name=Q2k model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 1870 0 1 {name=l1072 lab=STACK}
C {lab_pin.sym} 1740 1900 0 0 {name=l1073 lab=STACK}
C {lab_pin.sym} 1780 1930 0 1 {name=l1074 lab=VSS}
C {lab_pin.sym} 1780 1900 0 1 {name=l1075 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 1900 0 0 {name=Q2l model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 1870 0 1 {name=l1076 lab=STACK}
C {lab_pin.sym} 2000 1900 0 0 {name=l1077 lab=STACK}
C {lab_pin.sym} 2040 1930 0 1 {name=l1078 lab=VSS}
C {lab_pin.sym} 2040 1900 0 1 {name=l1079 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 1900 0 0 {name=Q2m model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 1870 0 1 {name=l1080 lab=STACK}
C {lab_pin.sym} 2260 1900 0 0 {name=l1081 lab=STACK}
C {lab_pin.sym} 2300 1930 0 1 {name=l1082 lab=VSS}
C {lab_pin.sym} 2300 1900 0 1 {name=l1083 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 1900 0 0 {name=Q2n model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 1870 0 1 {name=l1084 lab=STACK}
C {lab_pin.sym} 2520 1900 0 0 {name=l1085 lab=STACK}
C {lab_pin.sym} 2560 1930 0 1 {name=l1086 lab=VSS}
C {lab_pin.sym} 2560 1900 0 1 {name=l1087 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1900 0 0 {name=Q2o model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 1870 0 1 {name=l1088 lab=STACK}
C {lab_pin.sym} 2780 1900 0 0 {name=l1089 lab=STACK}
C {lab_pin.sym} 2820 1930 0 1 {name=l1090 lab=VSS}
C {lab_pin.sym} 2820 1900 0 1 {name=l1091 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 1900 0 0 {name=Q2p model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 1870 0 1 {name=l1092 lab=STACK}
C {lab_pin.sym} 3040 1900 0 0 {name=l1093 lab=STACK}
C {lab_pin.sym} 3080 1930 0 1 {name=l1094 lab=VSS}
C {lab_pin.sym} 3080 1900 0 1 {name=l1095 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 2100 0 0 {name=Q3e model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 2070 0 1 {name=l1096 lab=C3}
C {lab_pin.sym} 180 2100 0 0 {name=l1097 lab=ITRI}
C {lab_pin.sym} 220 2130 0 1 {name=l1098 lab=BASE4}
C {lab_pin.sym} 220 2100 0 1 {name=l1099 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 2100 0 0 {name=Q3f model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 2070 0 1 {name=l1100 lab=C3}
C {lab_pin.sym} 440 2100 0 0 {name=l1101 lab=ITRI}
C {lab_pin.sym} 480 2130 0 1 {name=l1102 lab=BASE4}
C {lab_pin.sym} 480 2100 0 1 {name=l1103 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2100 0 0 {name=Q3g model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 2070 0 1 {name=l1104 lab=C3}
C {lab_pin.sym} 700 2100 0 0 {name=l1105 lab=ITRI}
C {lab_pin.sym} 740 2130 0 1 {name=l1106 lab=BASE4}
C {lab_pin.sym} 740 2100 0 1 {name=l1107 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 2100 0 0 {name=Q3h model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 2070 0 1 {name=l1108 lab=C3}
C {lab_pin.sym} 960 2100 0 0 {name=l1109 lab=ITRI}
C {lab_pin.sym} 1000 2130 0 1 {name=l1110 lab=BASE4}
C {lab_pin.sym} 1000 2100 0 1 {name=l1111 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 2100 0 0 {name=Q3i model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 2070 0 1 {name=l1112 lab=C3}
C {lab_pin.sym} 1220 2100 0 0 {name=l1113 lab=ITRI}
C {lab_pin.sym} 1260 2130 0 1 {name=l1114 lab=BASE4}
C {lab_pin.sym} 1260 2100 0 1 {name=l1115 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 2100 0 0 {name=Q3j model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 2070 0 1 {name=l1116 lab=C3}
C {lab_pin.sym} 1480 2100 0 0 {name=l1117 lab=ITRI}
C {lab_pin.sym} 1520 2130 0 1 {name=l1118 lab=BASE4}
C {lab_pin.sym} 1520 2100 0 1 {name=l1119 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 2100 0 0 {name=Q3k model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 2070 0 1 {name=l1120 lab=C3}
C {lab_pin.sym} 1740 2100 0 0 {name=l1121 lab=ITRI}
C {lab_pin.sym} 1780 2130 0 1 {name=l1122 lab=BASE4}
C {lab_pin.sym} 1780 2100 0 1 {name=l1123 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 2100 0 0 {name=Q3l model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 2070 0 1 {name=l1124 lab=C3}
C {lab_pin.sym} 2000 2100 0 0 {name=l1125 lab=ITRI}
C {lab_pin.sym} 2040 2130 0 1 {name=l1126 lab=BASE4}
C {lab_pin.sym} 2040 2100 0 1 {name=l1127 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 2100 0 0 {name=Q3m model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 2070 0 1 {name=l1128 lab=C3}
C {lab_pin.sym} 2260 2100 0 0 {name=l1129 lab=ITRI}
C {lab_pin.sym} 2300 2130 0 1 {name=l1130 lab=BASE4}
C {lab_pin.sym} 2300 2100 0 1 {name=l1131 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 2100 0 0 {name=Q3n model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 2070 0 1 {name=l1132 lab=C3}
C {lab_pin.sym} 2520 2100 0 0 {name=l1133 lab=ITRI}
C {lab_pin.sym} 2560 2130 0 1 {name=l1134 lab=BASE4}
C {lab_pin.sym} 2560 2100 0 1 {name=l1135 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 2100 0 0 {name=Q3o model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 2070 0 1 {name=l1136 lab=C3}
C {lab_pin.sym} 2780 2100 0 0 {name=l1137 lab=ITRI}
C {lab_pin.sym} 2820 2130 0 1 {name=l1138 lab=BASE4}
C {lab_pin.sym} 2820 2100 0 1 {name=l1139 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 2100 0 0 {name=Q3p model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 2070 0 1 {name=l1140 lab=C3}
C {lab_pin.sym} 3040 2100 0 0 {name=l1141 lab=ITRI}
C {lab_pin.sym} 3080 2130 0 1 {name=l1142 lab=BASE4}
C {lab_pin.sym} 3080 2100 0 1 {name=l1143 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 2300 0 0 {name=Q4e model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 2270 0 1 {name=l1144 lab=ISQ1}
C {lab_pin.sym} 180 2300 0 0 {name=l1145 lab=BASE4}
C {lab_pin.sym} 220 2330 0 1 {name=l1146 lab=VSS}
C {lab_pin.sym} 220 2300 0 1 {name=l1147 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 2300 0 0 {name=Q4f model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 2270 0 1 {name=l1148 lab=ISQ1}
C {lab_pin.sym} 440 2300 0 0 {name=l1149 lab=BASE4}
C {lab_pin.sym} 480 2330 0 1 {name=l1150 lab=VSS}
C {lab_pin.sym} 480 2300 0 1 {name=l1151 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2300 0 0 {name=Q4g model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 2270 0 1 {name=l1152 lab=ISQ1}
C {lab_pin.sym} 700 2300 0 0 {name=l1153 lab=BASE4}
C {lab_pin.sym} 740 2330 0 1 {name=l1154 lab=VSS}
C {lab_pin.sym} 740 2300 0 1 {name=l1155 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 2300 0 0 {name=Q4h model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 2270 0 1 {name=l1156 lab=ISQ1}
C {lab_pin.sym} 960 2300 0 0 {name=l1157 lab=BASE4}
C {lab_pin.sym} 1000 2330 0 1 {name=l1158 lab=VSS}
C {lab_pin.sym} 1000 2300 0 1 {name=l1159 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 2300 0 0 {name=Q4i model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 2270 0 1 {name=l1160 lab=ISQ1}
C {lab_pin.sym} 1220 2300 0 0 {name=l1161 lab=BASE4}
C {lab_pin.sym} 1260 2330 0 1 {name=l1162 lab=VSS}
C {lab_pin.sym} 1260 2300 0 1 {name=l1163 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 2300 0 0 {name=Q4j model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 2270 0 1 {name=l1164 lab=ISQ1}
C {lab_pin.sym} 1480 2300 0 0 {name=l1165 lab=BASE4}
C {lab_pin.sym} 1520 2330 0 1 {name=l1166 lab=VSS}
C {lab_pin.sym} 1520 2300 0 1 {name=l1167 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 2300 0 0 {name=Q4k model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 2270 0 1 {name=l1168 lab=ISQ1}
C {lab_pin.sym} 1740 2300 0 0 {name=l1169 lab=BASE4}
C {lab_pin.sym} 1780 2330 0 1 {name=l1170 lab=VSS}
C {lab_pin.sym} 1780 2300 0 1 {name=l1171 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 2300 0 0 {name=Q4l model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 2270 0 1 {name=l1172 lab=ISQ1}
C {lab_pin.sym} 2000 2300 0 0 {name=l1173 lab=BASE4}
C {lab_pin.sym} 2040 2330 0 1 {name=l1174 lab=VSS}
C {lab_pin.sym} 2040 2300 0 1 {name=l1175 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 2300 0 0 {name=Q4m model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 2270 0 1 {name=l1176 lab=ISQ1}
C {lab_pin.sym} 2260 2300 0 0 {name=l1177 lab=BASE4}
C {lab_pin.sym} 2300 2330 0 1 {name=l1178 lab=VSS}
C {lab_pin.sym} 2300 2300 0 1 {name=l1179 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 2300 0 0 {name=Q4n model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 2270 0 1 {name=l1180 lab=ISQ1}
C {lab_pin.sym} 2520 2300 0 0 {name=l1181 lab=BASE4}
C {lab_pin.sym} 2560 2330 0 1 {name=l1182 lab=VSS}
C {lab_pin.sym} 2560 2300 0 1 {name=l1183 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 2300 0 0 {name=Q4o model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 2270 0 1 {name=l1184 lab=ISQ1}
C {lab_pin.sym} 2780 2300 0 0 {name=l1185 lab=BASE4}
C {lab_pin.sym} 2820 2330 0 1 {name=l1186 lab=VSS}
C {lab_pin.sym} 2820 2300 0 1 {name=l1187 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 2300 0 0 {name=Q4p model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 2270 0 1 {name=l1188 lab=ISQ1}
C {lab_pin.sym} 3040 2300 0 0 {name=l1189 lab=BASE4}
C {lab_pin.sym} 3080 2330 0 1 {name=l1190 lab=VSS}
C {lab_pin.sym} 3080 2300 0 1 {name=l1191 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 2500 0 0 {name=Q5e model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 220 2470 0 1 {name=l2000 lab=ISQ2}
C {lab_pin.sym} 180 2500 0 0 {name=l2001 lab=BASE4}
C {lab_pin.sym} 220 2530 0 1 {name=l2002 lab=VSS}
C {lab_pin.sym} 220 2500 0 1 {name=l2003 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 460 2500 0 0 {name=Q5f model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 480 2470 0 1 {name=l2004 lab=ISQ2}
C {lab_pin.sym} 440 2500 0 0 {name=l2005 lab=BASE4}
C {lab_pin.sym} 480 2530 0 1 {name=l2006 lab=VSS}
C {lab_pin.sym} 480 2500 0 1 {name=l2007 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2500 0 0 {name=Q5g model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 740 2470 0 1 {name=l2008 lab=ISQ2}
C {lab_pin.sym} 700 2500 0 0 {name=l2009 lab=BASE4}
C {lab_pin.sym} 740 2530 0 1 {name=l2010 lab=VSS}
C {lab_pin.sym} 740 2500 0 1 {name=l2011 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 2500 0 0 {name=Q5h model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1000 2470 0 1 {name=l2012 lab=ISQ2}
C {lab_pin.sym} 960 2500 0 0 {name=l2013 lab=BASE4}
C {lab_pin.sym} 1000 2530 0 1 {name=l2014 lab=VSS}
C {lab_pin.sym} 1000 2500 0 1 {name=l2015 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 2500 0 0 {name=Q5i model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1260 2470 0 1 {name=l2016 lab=ISQ2}
C {lab_pin.sym} 1220 2500 0 0 {name=l2017 lab=BASE4}
C {lab_pin.sym} 1260 2530 0 1 {name=l2018 lab=VSS}
C {lab_pin.sym} 1260 2500 0 1 {name=l2019 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 2500 0 0 {name=Q5j model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1520 2470 0 1 {name=l2020 lab=ISQ2}
C {lab_pin.sym} 1480 2500 0 0 {name=l2021 lab=BASE4}
C {lab_pin.sym} 1520 2530 0 1 {name=l2022 lab=VSS}
C {lab_pin.sym} 1520 2500 0 1 {name=l2023 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 2500 0 0 {name=Q5k model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 1780 2470 0 1 {name=l2024 lab=ISQ2}
C {lab_pin.sym} 1740 2500 0 0 {name=l2025 lab=BASE4}
C {lab_pin.sym} 1780 2530 0 1 {name=l2026 lab=VSS}
C {lab_pin.sym} 1780 2500 0 1 {name=l2027 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2020 2500 0 0 {name=Q5l model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2040 2470 0 1 {name=l2028 lab=ISQ2}
C {lab_pin.sym} 2000 2500 0 0 {name=l2029 lab=BASE4}
C {lab_pin.sym} 2040 2530 0 1 {name=l2030 lab=VSS}
C {lab_pin.sym} 2040 2500 0 1 {name=l2031 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 2500 0 0 {name=Q5m model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2300 2470 0 1 {name=l2032 lab=ISQ2}
C {lab_pin.sym} 2260 2500 0 0 {name=l2033 lab=BASE4}
C {lab_pin.sym} 2300 2530 0 1 {name=l2034 lab=VSS}
C {lab_pin.sym} 2300 2500 0 1 {name=l2035 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2540 2500 0 0 {name=Q5n model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2560 2470 0 1 {name=l2036 lab=ISQ2}
C {lab_pin.sym} 2520 2500 0 0 {name=l2037 lab=BASE4}
C {lab_pin.sym} 2560 2530 0 1 {name=l2038 lab=VSS}
C {lab_pin.sym} 2560 2500 0 1 {name=l2039 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 2500 0 0 {name=Q5o model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 2820 2470 0 1 {name=l2040 lab=ISQ2}
C {lab_pin.sym} 2780 2500 0 0 {name=l2041 lab=BASE4}
C {lab_pin.sym} 2820 2530 0 1 {name=l2042 lab=VSS}
C {lab_pin.sym} 2820 2500 0 1 {name=l2043 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 2500 0 0 {name=Q5p model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=\{hbt_selft\}"}
C {lab_pin.sym} 3080 2470 0 1 {name=l2044 lab=ISQ2}
C {lab_pin.sym} 3040 2500 0 0 {name=l2045 lab=BASE4}
C {lab_pin.sym} 3080 2530 0 1 {name=l2046 lab=VSS}
C {lab_pin.sym} 3080 2500 0 1 {name=l2047 lab=VSS}

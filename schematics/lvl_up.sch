v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_up: hv inverter on VDDD, cross-coupled hv PMOS latch with hv NMOS input pair, VDDA output inverters in series} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ENH}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ENBH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENL_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {small, drives MN2 only} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MI2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=ENL_B}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDD}
T {sized for 1.08 V gate drive} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=ENL_B}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=XL}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=VSS}
T {wide, overrides MP1 at 1.08 V drive} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MN2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=YL}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=ENL_B}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=VSS}
T {matched to MN1} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=YL}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=XL}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=VDDA}
T {weak long load} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1940 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=XL}
C {lab_pin.sym} 1940 30 0 1 {name=l25 lab=YL}
C {lab_pin.sym} 1940 0 0 1 {name=l26 lab=VDDA}
T {weak long load} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2260 -30 0 1 {name=l27 lab=YL}
C {lab_pin.sym} 2220 0 0 0 {name=l28 lab=XL}
C {lab_pin.sym} 2260 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l30 lab=VSS}
T {weak, brings the latch up disabled while VDDD is down} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l31 lab=XL}
C {lab_pin.sym} 0 310 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 280 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l33 lab=YL}
C {lab_pin.sym} 320 310 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 280 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=ENH}
C {lab_pin.sym} 620 280 0 0 {name=l36 lab=XL}
C {lab_pin.sym} 660 310 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 660 280 0 1 {name=l38 lab=VSS}
T {output inverter} 680 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 280 0 0 {name=MO2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 940 280 0 0 {name=l40 lab=XL}
C {lab_pin.sym} 980 310 0 1 {name=l41 lab=ENH}
C {lab_pin.sym} 980 280 0 1 {name=l42 lab=VDDA}
T {drives every power-down gate} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 280 0 0 {name=MO3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=ENBH}
C {lab_pin.sym} 1260 280 0 0 {name=l44 lab=ENH}
C {lab_pin.sym} 1300 310 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1300 280 0 1 {name=l46 lab=VSS}
T {ENBH from ENH keeps the pair complementary} 1320 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 280 0 0 {name=MO4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1580 280 0 0 {name=l48 lab=ENH}
C {lab_pin.sym} 1620 310 0 1 {name=l49 lab=ENBH}
C {lab_pin.sym} 1620 280 0 1 {name=l50 lab=VDDA}
T {drives every power-down gate} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 280 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1920 250 0 0 {name=l51 lab=ENH}
C {lab_pin.sym} 1920 310 0 0 {name=l52 lab=VSS}
T {routes to every block} 1960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 280 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2240 250 0 0 {name=l53 lab=ENBH}
C {lab_pin.sym} 2240 310 0 0 {name=l54 lab=VSS}

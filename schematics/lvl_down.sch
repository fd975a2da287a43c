v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_down: hv inverter on VDDD taking the VDDA-level input, hv buffer inverter, weak low keeper on the input} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=INH}
C {opin.sym} -400 -180 0 0 {name=p4 lab=OUTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {hv gate takes the VDDA-level input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INH}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=AL}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDD}
T {off once INH passes VDDD} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MK l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=INH}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=AL}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {keeper, holds a released input low and is off while INH is high} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=OUTL}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AL}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {buffer into the 1.2 V logic} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=AL}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=OUTL}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDDD}
T {sized for 1.08 V gate drive} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=AL}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l23 lab=OUTL}
C {lab_pin.sym} 1920 30 0 0 {name=l24 lab=VSS}

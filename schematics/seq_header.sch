v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seq_header: hv PMOS header on the sequencer supply, cut while EN is low, VALID clamped low} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDS}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VALID}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {EN inverter on VDDD} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=ENB}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MHD l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VDDS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDDD}
T {header, 20 mV drop at the logic peak current} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MCL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VALID}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {holds VALID low while the sequencer is unpowered} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CDS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=VDDS}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=VSS}
T {local decoupling of the switched supply, 0.6 pF} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=VDDS}
C {lab_pin.sym} 1600 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 1920 30 0 0 {name=l22 lab=VSS}

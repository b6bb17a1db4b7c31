v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode_pair  M1 common source, M2 cascode, X strapped} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=240u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M2
l=0.13u
w=120u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=G1}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 -120 0 0 {name=l5 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 -90 0 1 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=l8 sig_type=std_logic lab=D}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=D}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VC}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=G1}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=S1}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=VSS}

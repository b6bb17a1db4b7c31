v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror  1:N mirror, MREF diode-connected, dummies in the layout only} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MREF
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MOUT
l=0.13u
w=240u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=REF}
C {iopin.sym} 0 -110 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -80 0 0 {name=p3 lab=VSS}

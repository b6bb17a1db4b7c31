v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard_ring  test device inside a ptap ring} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=D}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=D}
C {iopin.sym} 0 -110 0 0 {name=p2 lab=G}
C {iopin.sym} 0 -80 0 0 {name=p3 lab=S}
C {iopin.sym} 0 -50 0 0 {name=p4 lab=VSS}

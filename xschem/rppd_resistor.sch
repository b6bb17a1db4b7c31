v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd_resistor  RM folded in 4 segments, RREF straight} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 40 0 0 0 {name=RM_1
w=1u
l=19.19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RM_2
w=1u
l=19.19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RM_3
w=1u
l=19.19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=RM_4
w=1u
l=19.19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=REF
w=2u
l=22.945u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 -30 0 0 {name=l10 sig_type=std_logic lab=RM_A}
C {lab_pin.sym} 40 30 0 0 {name=l11 sig_type=std_logic lab=RM_J1}
C {lab_pin.sym} 120 -30 0 0 {name=l12 sig_type=std_logic lab=RM_J1}
C {lab_pin.sym} 120 30 0 0 {name=l13 sig_type=std_logic lab=RM_J2}
C {lab_pin.sym} 200 -30 0 0 {name=l14 sig_type=std_logic lab=RM_J2}
C {lab_pin.sym} 200 30 0 0 {name=l15 sig_type=std_logic lab=RM_J3}
C {lab_pin.sym} 280 -30 0 0 {name=l16 sig_type=std_logic lab=RM_J3}
C {lab_pin.sym} 280 30 0 0 {name=l17 sig_type=std_logic lab=RM_B}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=REF_A}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=REF_B}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=RM_A}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=RM_B}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=REF_A}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=REF_B}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=VSS}

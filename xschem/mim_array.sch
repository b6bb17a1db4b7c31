v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mim_array  CDEC: 4 x 4 cap_cmim units of 28.815 um square, 20 pF} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=28.815u
l=28.815u
m=16
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=PLUS}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=MINUS}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=PLUS}
C {iopin.sym} 0 -110 0 0 {name=p2 lab=MINUS}

* supply_divider.cir  VDD to VDDI gain through RSUP into CDEC, with and without wire inductance
.param rsup=12 cdec=20p lwire=0.2n
vdd vdd 0 dc 0 ac 1
rsup1 vdd vddi1 {rsup}
cdec1 vddi1 0 {cdec}
rsup2 vdd vddi2 {rsup}
lwire2 vddi2 wire2 {lwire}
cdec2 wire2 0 {cdec}
.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let bare = mag(v(vddi1))
let wired = mag(v(vddi2))
print bare wired
.endc
.end

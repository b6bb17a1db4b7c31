* lna_supply_model.cir  Supply test deck: hand-model LNA with supply path, mirror and harness
.lib cornerMOSlv.lib mos_tt

* ports
vs src 0 dc 0 ac 1
rs src rfin 50
rl rfout port2 50
vl port2 0 dc 0 ac 0

* harness and supply path
vsupply supply 0 dc 1.2 ac 0
lharness supply harness1 1n
rharness harness1 vdd 0.5
rsup vdd vddi 10
cdec vddi 0 20p

* bias: 1:10 replica of M1, RREF and RM ideal in this deck
rref vddi ref 3k
xm3 ref ref 0 0 sg13_lv_nmos w=20u l=0.13u ng=5
rm ref vb 20k
cb vb 0 5p

* input transformer and gate network
c1 rfin 0 0.8p
lp rfin lp1 2.2n
rlp lp1 0 2.2
lsec ns lsec1 9.5n
rlsec lsec1 0 11.4
k1 lp lsec 0.77
c2 ns 0 0.1p
cg ns g1 10p
rb g1 vb 10k
cd g1 s1 0.22p
ls s1 ls1 1.65n
rls ls1 0 2.0

* cascode, M2 gate on VDDI
xm1 x g1 s1 0 sg13_lv_nmos w=200u l=0.13u ng=50
xm2 d vddi x 0 sg13_lv_nmos w=200u l=0.13u ng=50

* load to VDDI and tap
la d la1 3.2n
rla la1 vddi 3.2
ca d vddi 0.25p
ln d ln1 5.1n
rln ln1 ln2 5.1
cn ln2 vddi 0.4p
ct1 d rfout 0.3p
ct2 rfout 0 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
print i(vsupply) v(vb)
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[gds]
print @n.xm1.nsg13_lv_nmos[cgs] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgd] @n.xm1.nsg13_lv_nmos[cgdol]
print @n.xm1.nsg13_lv_nmos[cgb] @n.xm1.nsg13_lv_nmos[csb] @n.xm1.nsg13_lv_nmos[cjs] @n.xm1.nsg13_lv_nmos[cdb] @n.xm1.nsg13_lv_nmos[cjd]
print @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gmb] @n.xm2.nsg13_lv_nmos[gds]
print @n.xm2.nsg13_lv_nmos[cgs] @n.xm2.nsg13_lv_nmos[cgsol] @n.xm2.nsg13_lv_nmos[cgd] @n.xm2.nsg13_lv_nmos[cgdol]
print @n.xm2.nsg13_lv_nmos[cgb] @n.xm2.nsg13_lv_nmos[csb] @n.xm2.nsg13_lv_nmos[cjs] @n.xm2.nsg13_lv_nmos[cdb] @n.xm2.nsg13_lv_nmos[cjd]
print @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gmb] @n.xm3.nsg13_lv_nmos[gds]
print @n.xm3.nsg13_lv_nmos[cgs] @n.xm3.nsg13_lv_nmos[cgsol] @n.xm3.nsg13_lv_nmos[cgd] @n.xm3.nsg13_lv_nmos[cgdol]
print @n.xm3.nsg13_lv_nmos[cgb] @n.xm3.nsg13_lv_nmos[csb] @n.xm3.nsg13_lv_nmos[cjs] @n.xm3.nsg13_lv_nmos[cdb] @n.xm3.nsg13_lv_nmos[cjd]

* port 1 driven, then port 2; each plot is read by name
ac dec 40 1e8 1e10
let s11 = 2 * v(rfin) - 1
let s21 = 2 * v(rfout)
alter vs acmag=0
alter vl acmag=1
ac dec 40 1e8 1e10
let s11 = ac1.s11
let s21 = ac1.s21
let s12 = 2 * v(rfin)
let s22 = 2 * v(rfout) - 1
let delta = s11 * s22 - s12 * s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2) / (2 * mag(s12 * s21))
let mu = (1 - mag(s11)^2) / (mag(s22 - conj(s11) * delta) + mag(s12 * s21))
let s11_db = db(s11)
let s21_db = db(s21)
let s12_db = db(s12)
let s22_db = db(s22)
wrdata two_port.txt s11_db s21_db s12_db s22_db k mu

* ripple on the supply, gain read from the VDD pin
alter vl acmag=0
alter vsupply acmag=1
ac lin 1 1e8 1e8
let supply_gain_100m_db = db(v(rfout) / v(vdd))
print supply_gain_100m_db
ac lin 1 2.4e9 2.4e9
let supply_gain_2g4_db = db(v(rfout) / v(vdd))
let supply_divider_2g4 = mag(v(vddi) / v(vdd))
print supply_gain_2g4_db supply_divider_2g4
ac lin 1 5.2e9 5.2e9
let supply_gain_5g2_db = db(v(rfout) / v(vdd))
print supply_gain_5g2_db
.endc
.end

* lna_hand_model.cir  Hand-model test deck: cascode LNA with kit transistors and ideal lossy inductors
.lib cornerMOSlv.lib mos_tt

* ports
* dtemp puts the source resistor at 290 K from 27 C. The instance parameter temp= gave
* the wrong noise temperature in ngspice-45 (317 K for temp=16.85).
vs src 0 dc 0 ac 1
rs src rfin 50 dtemp=-10.15
rl rfout 0 50 noisy=0

* bias
vdd vdd 0 1.2
vc vc 0 1.2
vb vb 0 0.53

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

* cascode
xm1 x g1 s1 0 sg13_lv_nmos w=200u l=0.13u ng=50
xm2 d vc x 0 sg13_lv_nmos w=200u l=0.13u ng=50

* load and tap
la d la1 3.2n
rla la1 vdd 3.2
ca d vdd 0.25p
ln d ln1 5.1n
rln ln1 ln2 5.1
cn ln2 vdd 0.4p
ct1 d rfout 0.3p
ct2 rfout 0 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
print i(vdd)
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[sid]
print @n.xm1.nsg13_lv_nmos[cgs] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgd] @n.xm1.nsg13_lv_nmos[cgdol]
print @n.xm1.nsg13_lv_nmos[cgb] @n.xm1.nsg13_lv_nmos[csb] @n.xm1.nsg13_lv_nmos[cjs] @n.xm1.nsg13_lv_nmos[cdb] @n.xm1.nsg13_lv_nmos[cjd]
print @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gmb] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[sid]
print @n.xm2.nsg13_lv_nmos[cgs] @n.xm2.nsg13_lv_nmos[cgsol] @n.xm2.nsg13_lv_nmos[cgd] @n.xm2.nsg13_lv_nmos[cgdol]
print @n.xm2.nsg13_lv_nmos[cgb] @n.xm2.nsg13_lv_nmos[csb] @n.xm2.nsg13_lv_nmos[cjs] @n.xm2.nsg13_lv_nmos[cdb] @n.xm2.nsg13_lv_nmos[cjd]

ac lin 11 2.3e9 2.5e9
let s11_db = db(2 * v(rfin) - 1)
let s21_db = db(2 * v(rfout))
let gain_db = db(v(d) / v(rfin))
wrdata band_2g4.txt s11_db s21_db gain_db

ac lin 11 5.1e9 5.3e9
let s11_db = db(2 * v(rfin) - 1)
let s21_db = db(2 * v(rfout))
let gain_db = db(v(d) / v(rfin))
wrdata band_5g2.txt s11_db s21_db gain_db

noise v(rfout) vs lin 2 2.4e9 5.2e9
setplot previous
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_2g4_db = nf_db[0]
let nf_5g2_db = nf_db[1]
print nf_2g4_db nf_5g2_db
.endc
.end

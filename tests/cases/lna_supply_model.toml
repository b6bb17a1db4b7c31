# ======================================================================
# lna_supply_model.toml  Element values of lna_supply_model.cir
# ======================================================================

# SI units; each key is the element of the same name in the deck (k is k1)
[elements]
lp       = 2.2e-9
lsec     = 9.5e-9
k        = 0.77
c1       = 0.8e-12
c2       = 0.1e-12
cg       = 10e-12
rb       = 10e3
cd       = 0.22e-12
ls       = 1.65e-9
la       = 3.2e-9
ca       = 0.25e-12
ln       = 5.1e-9
cn       = 0.4e-12
ct1      = 0.3e-12
ct2      = 0.3e-12
rlp      = 2.2
rlsec    = 11.4
rls      = 2.0
rla      = 3.2
rln      = 5.1
rsup     = 10.0
cdec     = 20e-12
rref     = 3e3
rm       = 20e3
cb       = 5e-12
lharness = 1e-9
rharness = 0.5

# sg13_lv_nmos; M3 is a 1:10 replica of M1
[transistors]
width_um     = 200.0
length_um    = 0.13
fingers      = 50
m3_width_um  = 20.0
m3_fingers   = 5

[bias]
vdd = 1.2

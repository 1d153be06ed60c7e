* plain sampling gate, first sample at mid-scale after a full-scale one, ss -40 C 1.08 V
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vsup=1.08 cside=250f

vdd vdd 0 {vsup}
vin in 0 {vsup/2}
vck ck 0 pwl(0 0 1n 0 1.1n {vsup} 51n {vsup} 51.1n 0)
vckb ckb 0 pwl(0 {vsup} 1n {vsup} 1.1n 0 51n 0 51.1n {vsup})

* top plate p starts at full scale low, top plate n at full scale high
XNP in ck topp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPP in ckb topp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNN in ck topn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPN in ckb topn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Cp topp 0 {cside}
Cn topn 0 {cside}
.ic v(topp)=0 v(topn)={vsup}

vron in ronp {-1m}
XNR ronp ck rout 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPR ronp ckb rout vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vrout rout 0 {vsup/2}

.control
set num_threads=1
tran 0.05n 52n
meas tran vp find v(topp) at=51n
meas tran vn find v(topn) at=51n
meas tran iron find i(vrout) at=30n
let lsb = 1.08/128
let error_lsb = abs(vp - vn)/lsb
let ron_kohm = abs(1m/iron)/1e3
print error_lsb ron_kohm
.endc
.end

* sampling gate of sar8_sample on ideal plates, first sample just above mid-scale after negative full scale, ss -40 C 1.08 V
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vsup=1.08 gain=0.95 cside=353f

vdd vdd 0 {vsup}
vinp inp 0 {vsup/2 + 0.25m}
vinn inn 0 {vsup/2 - 0.25m}
vck ck 0 pwl(0 0 1n 0 1.1n {vsup} 51n {vsup} 51.1n 0)
vckb ckb 0 pwl(0 {vsup} 1n {vsup} 1.1n 0 51n 0 51.1n {vsup})

* the devices of sar8/sizes.toml, each plate the extracted core's devices and wiring at typical
XNP inp ck topp 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XPP inp ckb topp vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XNN inn ck topn 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XPN inn ckb topn vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
Cp topp 0 {cside}
Cn topn 0 {cside}
.ic v(topp)={vsup/2 - vsup*gain/2} v(topn)={vsup/2 + vsup*gain/2}

.control
set num_threads=1
tran 0.05n 52n uic
meas tran vp find v(topp) at=51n
meas tran vn find v(topn) at=51n
let lsb = 1.08*0.95/128
let gate_error_lsb = ((vp - vn) - 0.5m)/lsb
print gate_error_lsb
.endc
.end

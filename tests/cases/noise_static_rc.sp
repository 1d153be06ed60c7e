* noise bench test: static case on an rc low-pass
vin in 0 dc 0 ac 1 trnoise({rms} {step} 0 0)
rload in out {resistance}
cload out 0 {capacitance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 1k {stop}
setplot noise1
wrdata gain.txt inoise_spectrum onoise_spectrum
tran {tmax} {duration} 0 {tmax}
let vd = v(out)
wrdata output.txt vd
quit
.endc
.end

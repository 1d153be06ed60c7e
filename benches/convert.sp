* convert: sar8_adc woken from power-down, then converting at 5 MS/s

* the switching list's array gain, and the slowest input of sizing run sizing-ce1846de8f (V)
.param gain=0.95
.param slowest=0.1777148

vdd vdd 0 {vdd}
vss vss 0 0

* asleep with the inputs at negative full scale, then pd falls 60 ns before clk rises as the input steps
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vinp vinp 0 pwl(0 {vdd * (1 - gain) / 2} 2n {vdd * (1 - gain) / 2} 2.1n {(vdd + slowest) / 2})
vinn vinn 0 pwl(0 {vdd * (1 + gain) / 2} 2n {vdd * (1 + gain) / 2} 2.1n {(vdd - slowest) / 2})

* wake sample and conversion, then the second sample, after which clk stays low
vclk clk 0 pwl(0 0 62n 0 62.1n {vdd} 112n {vdd} 112.1n 0 262n 0 262.1n {vdd} 312n {vdd} 312.1n 0)

xadc vdd vss vinp vinn clk pd d7 d6 d5 d4 d3 d2 d1 d0 done sar8_adc

* typical sample 16 stops at 118 ns with the default gmin of 1e-12 (timestep too small at the floating node
* between two series devices of the loop). 1e-11 on every junction leaks under 0.01 LSB from a plate per conversion.
.option gmin=1e-11

* the plates hold a sample of negative full scale. Left alone, the operating point with the switches open puts them
* wherever leakage does (topp at 0.73 V at slow_hot).
.ic v(xadc.xcore.topp)={vdd * (1 - gain) / 2} v(xadc.xcore.topn)={vdd * (1 + gain) / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the run ends with the measured period if done is high by then, and otherwise runs on until done, so that a slow
* second conversion still gives its time
stop when time > 462.5n when v(done) > 0.7

* longer steps change the comparator's decisions of small residues, and 150 ps keeps every code of a 20 ps run
tran 150p 612.5n 0 150p

let topp = v(xadc.xcore.topp)
let topn = v(xadc.xcore.topn)
let ck = v(xadc.ck)
wrdata convert.txt v(clk) v(pd) v(vinp) v(vinn) topp topn ck v(done) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd)
quit
.endc
.end

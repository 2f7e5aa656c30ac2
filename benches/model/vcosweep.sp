nostarve model bench: tuning curve of the extracted core, vctrl stepped from 0 V to vdd
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vhv vddh 0 {vddh}
iref vdd iref 10u
vrst rstgen 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstgen rst_n 200

* vctrl steps through a kit resistor onto C2's size of cap_cmim, which settles
* each step in about 5 ns and averages the ring's kickback
vctl vsrc 0 pwl(@STEPS@)
xrfeed vsrc vctrl 0 rppd w=1.0e-6 l=8.0e-6 m=1 b=0
xcfeed vctrl 0 cap_cmim w=40.0e-6 l=40.0e-6 m=1
cload clkout 0 200f

* pump held off, only its offset leg feeds the vco bias
xcp vdd 0 iref ioff cpoff vdd 0 chargepump
rcpoff cpoff 0 1e9
xcore vctrl ioff rst_n clkout div2 vdd 0 core

* ring kick through the first node's load inverter after the reset release, as in the vco bench
vkick kickg 0 pulse(0 {vdd} 4n 50p 50p 0.5n 1)
xkick xcore.xvco.dummy1 kickg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.option method=trap
.tran 100p @STOP@ 0 100p

.control
set num_threads=1
save time v(clkout) v(vctrl)
run
rusage trantime
let clkout = v(clkout)
let vctrl = v(vctrl)
set filetype=binary
write vcosweep.raw clkout vctrl
.endc
.end

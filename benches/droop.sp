nostarve droop: pump held off by reset at the lock point, control drift over 1 us
.include $ROOT/spice/core.spice

.param vlock=0.45
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vhv vddh 0 {vddh}
iref vdd iref 10u

* pfd held in reset, so the pump stays off while ref keeps running
vrst rstgen 0 0
rrst rstgen rst_n 200
vref refgen 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rref refgen ref 200
vfb fbgen 0 pulse(0 {vdd} 12n 100p 100p 19.9n 40n)
rfb fbgen fb 200

xpfd ref fb rst_n up_n dn vdd 0 pfd
xcp up_n dn iref ioff cp vdd 0 chargepump
xlf cp vctrl vc1 vddh 0 loopfilter

* the ring runs, so its input stage and offset leg load vctrl as in lock
vrun run 0 {vdd}
xcore vctrl ioff run clkout div2 vdd 0 core
cload clkout 0 200f
xwvctrl vctrl 0 cparasitic C=25f

.ic v(cp)={vlock} v(vctrl)={vlock} v(vc1)={vlock}

.control
set num_threads=1
save v(vctrl) v(vc1)
tran 1n 1.25u

* averages over 50 ns at each end of the 1 us window take out the ring's kickback
meas tran vstart avg v(vctrl) from=200n to=250n
meas tran vend avg v(vctrl) from=1.2u to=1.25u
let drift_mv = (vend - vstart) * 1e3
let droop_mv = abs(drift_mv)

* leakage into the filter, with C1 and C2 at their drawn size
let ctot = 60e-12 + 2.4e-12
let leakage_na = drift_mv * 1e-3 / 1e-6 * ctot * 1e9
print droop_mv drift_mv leakage_na
.endc
.end

nostarve lock with vddh up before vdd: vddh from 0 V at 0.05 V/us with the core unpowered, then vdd
.include lockcore.inc

* vddh rises from 0 V to the corner's value at the port table's 0.05 V/us while vdd,
* the bias, the reset and the reference are all at 0 V; 1 us later they come up as in
* the lock bench, shifted by tup
.param ramp_v_per_us=0.05
.param tup={vddh/ramp_v_per_us*1u + 1u}
.option method=trap reltol=1e-4

vhv vddh 0 pwl(0 0 {vddh/ramp_v_per_us*1u} {vddh})
vsup vsup 0 pwl(0 0 {tup} 0 {tup + 20n} {vdd})
iref vdd iref pwl(0 0 {tup} 0 {tup + 20n} 10u)
vrst rstgen 0 pwl(0 0 {tup + 40n} 0 {tup + 40.1n} {vdd})
vref refgen 0 pulse(0 {vdd} {tup + 50n} 100p 100p 19.9n 40n)

* more than 3.3 V across the hv capacitor's gate oxide
bover over 0 v=(abs(v(vddh)-v(xdut.vc1)) > 3.3) ? 1 : 0

.tran 200p {tup + 5u}
.control
set num_threads=1
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(xdut.vctrl) v(xdut.vc1) v(vddh) v(over) v(vdd)
run
rusage trantime

* with the core unpowered, C1 couples the ramp onto vc1 until the pump's junctions
* clamp vctrl, and vc1 follows through R1
meas tran tvdd when v(vdd)=0.5 rise=1
let tvdd_us = tvdd * 1e6
meas tran vddh_at_vdd find v(vddh) at=$&tvdd
meas tran vc1_max_off max v(xdut.vc1) from=0 to=$&tvdd
meas tran vctrl_max_off max v(xdut.vctrl) from=0 to=$&tvdd
meas tran vc1_min_on min v(xdut.vc1) from=$&tvdd
meas tran hv_over_s integ v(over)
let hv_over_3p3_ns = hv_over_s * 1e9
print hv_over_3p3_ns tvdd_us

let ref = v(ref)
let fb = v(fb)
let clkout = v(clkout)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
set filetype=binary
write lock.raw ref fb clkout lock vctrl
.endc
.end

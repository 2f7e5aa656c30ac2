nostarve lock with vddh dropping while the loop runs: from 1.8 V to 0 V at 0.05 V/us
.include lockloop.inc

* vddh starts at 1.8 V, where every hv device of C1 is in strong inversion, and
* drops from 4 us to 0 V at the port table's 0.05 V/us. The drop from the corner's
* vddh down to 1.8 V is the case of the recorded ramp after lock.
.param ramp_v_per_us=0.05 vddh_top=1.8
.option method=trap reltol=1e-4

vhv vddh 0 pwl(0 {vddh_top} 4u {vddh_top} {4u + vddh_top/ramp_v_per_us*1u} 0)

vref refgen 0 pulse(0 {vdd} 50n 100p 100p 19.9n 40n)

* more than 3.3 V across the hv capacitor's gate oxide
bover over 0 v=(abs(v(vddh)-v(xdut.vc1)) > 3.3) ? 1 : 0

.tran 200p 42u
.control
set num_threads=1
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(xdut.vctrl) v(xdut.vc1) v(vddh) v(over)
run
rusage trantime

* the drop runs from 4 to 40 us
meas tran lock_before min v(lock) from=3.5u to=4u
meas tran lock_min_ramp min v(lock) from=4u to=42u
meas tran vctrl_min_v min v(xdut.vctrl) from=4u to=42u
meas tran vctrl_max_v max v(xdut.vctrl) from=4u to=42u
meas tran vc1_min_v min v(xdut.vc1) from=4u to=42u
meas tran vc1_max_v max v(xdut.vc1) from=4u to=42u
meas tran hv_over_s integ v(over) from=0 to=42u
let hv_over_3p3_ns = hv_over_s * 1e9
print hv_over_3p3_ns

let ref = v(ref)
let fb = v(fb)
let clkout = v(clkout)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
set filetype=binary
write lock.raw ref fb clkout lock vctrl
.endc
.end

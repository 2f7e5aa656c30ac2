nostarve lock with the reference lost from 4.0 to 6.0 us and returning
.include lockloop.inc

.param vddh_ripple_mv=0.5 ripple_hz=3meg
.option method=trap reltol=1e-4

vhv vddh 0 dc {vddh} sin({vddh} {vddh_ripple_mv*0.5e-3} {ripple_hz} 200n)

* ref gated off while it is low, so no edge is cut
vrefraw refraw 0 pulse(0 {vdd} 50n 100p 100p 19.9n 40n)
vgate gate 0 pwl(0 1 4.0u 1 4.0001u 0 6.0u 0 6.0001u 1)
bref refgen 0 v=v(refraw)*v(gate)

* more than 3.3 V across the hv capacitor's gate oxide
bover over 0 v=(v(vddh)-v(xdut.vc1) > 3.3) ? 1 : 0

.tran 100p 9.5u
.control
set num_threads=1
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(ref_active) v(xdut.vctrl) v(xdut.vc1) v(over) v(vddh)
run

meas tran vc1_min_v min v(xdut.vc1) from=4u to=9.5u
meas tran vctrl_min_v min v(xdut.vctrl) from=4u to=6u
meas tran vctrl_max_v max v(xdut.vctrl) from=4u to=6u
meas tran hv_over_s integ v(over) from=4u to=9.5u
meas tran lock_min_lost min v(lock) from=4.5u to=6u
let hv_over_3p3_ns = hv_over_s * 1e9
rusage trantime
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

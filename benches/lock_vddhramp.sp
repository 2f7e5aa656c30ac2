nostarve lock with vddh ramping down at 0.05 V/us for 3 us after lock
.include lockloop.inc

.param ramp_v_per_us=0.05
.option method=trap reltol=1e-4

vhv vddh 0 pwl(0 {vddh} 3u {vddh} 6u {vddh - 3*ramp_v_per_us})

vref refgen 0 pulse(0 {vdd} 50n 100p 100p 19.9n 40n)

.tran 100p 7.5u
.control
set num_threads=1
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(xdut.vctrl) v(xdut.vc1) v(vddh)
run

meas tran lock_min_ramp min v(lock) from=3u to=7.5u
meas tran vctrl_min_v min v(xdut.vctrl) from=3u to=7.5u
meas tran vctrl_max_v max v(xdut.vctrl) from=3u to=7.5u
meas tran vc1_start_v avg v(xdut.vc1) from=2.8u to=3u
meas tran vc1_end_v avg v(xdut.vc1) from=5.8u to=6u
let vc1_drift_mv = (vc1_end_v - vc1_start_v) * 1e3
rusage trantime
print vc1_drift_mv

let ref = v(ref)
let fb = v(fb)
let clkout = v(clkout)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
set filetype=binary
write lock.raw ref fb clkout lock vctrl
.endc
.end

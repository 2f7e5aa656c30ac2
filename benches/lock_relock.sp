nostarve lock after a long reference loss: the loop restarts from the held-off control's drift endpoint
.include lockloop.inc

* vstart is the endpoint that the drift bench prints at the same corner
.param vddh_ripple_mv=0.5 ripple_hz=3meg vstart=0.8
.option method=trap reltol=1e-4 rshunt=1e12

vhv vddh 0 dc {vddh} sin({vddh} {vddh_ripple_mv*0.5e-3} {ripple_hz} 200n)
vref refgen 0 pulse(0 {vdd} 50n 100p 100p 19.9n 40n)

* the filter starts where the drift left it, in place of the lock bench's 0 V
.ic v(xdut.cp)={vstart} v(xdut.vctrl)={vstart} v(xdut.vc1)={vstart}

.tran 100p 5.5u
.control
set num_threads=1
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(xdut.vctrl) v(xdut.vc1) v(vddh)
run

meas tran vctrl_start_v avg v(xdut.vctrl) from=45n to=50n
meas tran vctrl_max_v max v(xdut.vctrl) from=50n to=5.5u
meas tran vc1_min_v min v(xdut.vc1) from=50n to=5.5u
rusage trantime
print vctrl_start_v vctrl_max_v vc1_min_v

let ref = v(ref)
let fb = v(fb)
let clkout = v(clkout)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
set filetype=binary
write lock.raw ref fb clkout lock vctrl
.endc
.end

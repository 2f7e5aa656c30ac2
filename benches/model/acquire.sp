nostarve model bench: one transistor acquisition from 0 V control, lock detector in the loop
.include @HEADER@
.include @NETLIST@
.include @LOOP@

* capacitor rail without ripple, reference with 100 ps edges as in the lock bench
vhv vddh 0 dc {vddh}
vref refgen 0 pulse(0 {vdd} 50n 100p 100p 19.9n 40n)

* default tolerance: this run only has to find the lock time
.option method=trap
.tran 100p @STOP@

.control
set num_threads=1
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(xdut.vctrl)
run
rusage trantime
let ref = v(ref)
let fb = v(fb)
let clkout = v(clkout)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
set filetype=binary
write acquire.raw ref fb clkout lock vctrl
.endc
.end

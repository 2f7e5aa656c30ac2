nostarve lock: whole PLL from 0 V control, lock detector in the loop
.include lockloop.inc

.param vddh_ripple_mv=0.5 ripple_hz=3meg
* trapezoidal at reltol 1e-4 reads ring periods as gear does, in three quarters of the time.
* 1 Tohm from every node to ground: without it the run at tt stopped at 1.74 us with
* "timestep too small"; it carries under 2 pA
.option method=trap reltol=1e-4 rshunt=1e12

* capacitor rail, present from the start, with its allowed ripple
vhv vddh 0 dc {vddh} sin({vddh} {vddh_ripple_mv*0.5e-3} {ripple_hz} 200n)

* 25 MHz reference with 100 ps edges
vref refgen 0 pulse(0 {vdd} 50n 100p 100p 19.9n 40n)

.tran 100p 5.5u
.control
set num_threads=1

* the d_cosim bridges would otherwise cut trtol to 1 for the whole circuit
set xtrtol=7
save time v(ref) v(fb) v(clkout) v(lock) v(xdut.vctrl) v(xdut.vc1) v(vsup) v(vddh) i(vsup) i(vhv)
run

* figures from ngspice; ripple, period deviation and phase error come from the post
* script, over every 10-cycle window from 1 us after the lock flag. The run ends
* 1.5 us after the lock time's limit, so a loop that locks at 4 us still gets a
* microsecond to settle and more than one window.
meas tran vc1_min min v(xdut.vc1) from=4.0u to=5.5u
meas tran vctrl_lock avg v(xdut.vctrl) from=5.0u to=5.4u
let pvdd = -i(vsup)*v(vsup)
let pvddh = -i(vhv)*v(vddh)
meas tran pvdd_avg avg pvdd from=5.0u to=5.4u
meas tran pvddh_avg avg pvddh from=5.0u to=5.4u
meas tran vddh_v avg v(vddh) from=5.0u to=5.4u
let power_analog_uw = (pvdd_avg + pvddh_avg)*1e6

* d_cosim draws no current, so the detector's budget stands in until the flow reports its power
let detector_allowance_uw = 150
let power_uw = power_analog_uw + detector_allowance_uw
let hv_vgs_v = vddh_v - vc1_min
let points = length(time)
rusage trantime
print power_analog_uw detector_allowance_uw power_uw hv_vgs_v vctrl_lock points

* waveforms for the post script
let ref = v(ref)
let fb = v(fb)
let clkout = v(clkout)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
set filetype=binary
write lock.raw ref fb clkout lock vctrl
.endc
.end

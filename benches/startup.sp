nostarve start-up: vddh present, vdd and iref ramp in 100 ns, first divided edge
.include ../spice/pll.spice
.include lockdetect_cosim.spice

.option method=trap reltol=1e-4

* core supply through 1 ohm, with on-chip decoupling
vsup vsup 0 pwl(0 0 100n {vdd})
rsup vsup vdd 1
xdecap vdd 0 cap_cmim w=60e-6 l=60e-6 m=3

vhv vddh 0 dc {vddh}
iref vdd iref pwl(0 0 100n 10u)

vref refgen 0 pulse(0 {vdd} 150n 100p 100p 19.9n 40n)
rref refgen ref 200

* power-on reset released 50 ns after the ramp
vrst rstgen 0 pwl(0 0 150n 0 150.1n {vdd})
rrst rstgen rst_n 200

xdut ref rst_n ref_active iref clkout fb vdd vddh 0 nostarve
xload clkout 0 cap_cmim w=11.5e-6 l=11.5e-6
xdetect clkout ref fb rst_n lock ref_active vdd 0 lockdetect_cosim

* time with more than 3.3 V across the hv capacitor's gate oxide
bover over 0 v=(v(vddh)-v(xdut.vc1) > 3.3) ? 1 : 0

.control
set num_threads=1

* the d_cosim bridges would otherwise cut trtol to 1 for the whole circuit
set xtrtol=7
save v(vdd) v(fb) v(clkout) v(over) v(xdut.vctrl) v(xdut.vc1) v(vddh)
tran 100p 1.5u
meas tran vdd_end find v(vdd) at=1.5u
let vhalf = vdd_end / 2
meas tran first_fb when v(fb)=$&vhalf rise=1
meas tran first_clk when v(clkout)=$&vhalf rise=1
meas tran hv_over_s integ v(over) from=0 to=1.5u
meas tran vctrl_end find v(xdut.vctrl) at=1.5u
meas tran vc1_min min v(xdut.vc1)
meas tran vddh_v find v(vddh) at=1.5u
let first_fb_ns = first_fb * 1e9
let first_clk_ns = first_clk * 1e9
let hv_over_3p3_ns = hv_over_s * 1e9
let hv_vgs_max_v = vddh_v - vc1_min
print first_fb_ns first_clk_ns hv_over_3p3_ns hv_vgs_max_v vctrl_end
.endc
.end

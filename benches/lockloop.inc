* nostarve lock bench circuit, shared by the lock bench and its recorded variants;
* each deck adds its own vddh source (vhv) and reference generator (refgen)
.include ../spice/pll.spice
.include lockdetect_cosim.spice

* core supply through 1 ohm, with on-chip decoupling
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vdd 1
xdecap vdd 0 cap_cmim w=60e-6 l=60e-6 m=3

* bias, drawn from the core supply
iref vdd iref pwl(0 0 20n 10u)

* reference through 200 ohm
rref refgen ref 200

* reset from system logic, through 200 ohm
vrst rstgen 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rstgen rst_n 200

xdut ref rst_n ref_active iref clkout fb vdd vddh 0 nostarve
xload clkout 0 cap_cmim w=11.5e-6 l=11.5e-6

xdetect clkout ref fb rst_n lock ref_active vdd 0 lockdetect_cosim

.ic v(xdut.cp)=0 v(xdut.vctrl)=0 v(xdut.vc1)=0

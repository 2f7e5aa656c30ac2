* nostarve lock bench circuit without its supplies, reset and bias: the PLL, the lock
* detector through d_cosim and the loads. benches/lockloop.inc adds the supplies that
* come up at the start; a deck with another power-up order adds its own.
.include ../spice/pll.spice
.include lockdetect_cosim.spice

* core supply through 1 ohm, with on-chip decoupling
rsup vsup vdd 1
xdecap vdd 0 cap_cmim w=60e-6 l=60e-6 m=3

* reference and reset through 200 ohm
rref refgen ref 200
rrst rstgen rst_n 200

xdut ref rst_n ref_active iref clkout fb vdd vddh 0 nostarve
xload clkout 0 cap_cmim w=11.5e-6 l=11.5e-6

xdetect clkout ref fb rst_n lock ref_active vdd 0 lockdetect_cosim

.ic v(xdut.cp)=0 v(xdut.vctrl)=0 v(xdut.vc1)=0

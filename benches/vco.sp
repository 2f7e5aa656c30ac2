* nostarve core, VCO tuning curve with 200 fF on clkout
.include $ROOT/spice/core.spice

.param vc=0
vdd vdd 0 {vdd}
vhv vddh 0 {vddh}
vrst rstgen 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstgen rst_n 200

* vctrl set at the pump output through a kit resistor, so the ring's kickback
* meets the loop filter and the source is never stiff at the control node
vctl vsrc 0 {vc}
xrfeed vsrc vset 0 rppd w=1.0e-6 l=8.0e-6 m=1 b=0
xlf vset vctrl vc1 vddh 0 loopfilter
iref vdd iref 10u
cload clkout 0 200f

* pump held off, only its offset leg pulls from the vco bias
xcp vdd 0 iref ioff vset vdd 0 chargepump
xcore vctrl ioff rst_n clkout div2 vdd 0 core

* the ring is kicked out of its balanced operating point at 4 ns, after rst_n
* has released the divider, through the Miller capacitance of the first node's
* load inverter, so the kick device loads no ring node
vkick kickg 0 pulse(0 {vdd} 4n 50p 50p 0.5n 1)
xkick xcore.xvco.dummy1 kickg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.save v(vdd) v(clkout) v(div2) v(ioff) i(vdd)

.include $ROOT/benches/vcosweep.inc
.end

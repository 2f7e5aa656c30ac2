* nostarve drawn core, VCO tuning curve with 200 fF on clkout, drawn cells only
.include $ROOT/spice/core.spice

.param vc=0
vdd vdd 0 {vdd}
vrst rstgen 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstgen rst_n 200

* vctrl set through a kit resistor onto a kit capacitor in place of the loop
* filter, which is not drawn
vctl vsrc 0 {vc}
xrfeed vsrc vctrl 0 rppd w=1.0e-6 l=8.0e-6 m=1 b=0
xcfilt vctrl 0 cap_cmim w=40.0e-6 l=40.0e-6 m=1
cload clkout 0 200f

* the offset current that the pump's offset leg sinks, 0.65 x iref in the
* chargepump schematic; the pump is not drawn, so the bench supplies it
ioffset ioff 0 6.5u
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

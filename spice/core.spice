* nostarve core: ring VCO, output buffer and the first divide-by-2
.subckt core vctrl ioff rst_n clkout div2 vdd vss
xvco vctrl ioff ring vdd vss vco
xbuf ring clkout vdd vss outbuf
xdiv clkout div2b rst_n div2 div2b vdd vss dff

* wire loads: the outbuf sits against the last ring stage (its input wire is in the
* ring-node estimate), the first dff sits about 20 um away from the buffer
xwclk clkout vss cparasitic C=3f
xwdiv2b div2b vss cparasitic C=1f
.ends core

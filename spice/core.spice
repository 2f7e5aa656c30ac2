* nostarve core: ring VCO, output buffer and the first divide-by-2
.subckt core vctrl ioff rst_n clkout div2 vdd vss
xvco vctrl ioff ringbuf vdd vss vco
xbuf ringbuf clkout vdd vss outbuf
xdiv clkout div2b rst_n div2 div2b vdd vss dff
.ends core

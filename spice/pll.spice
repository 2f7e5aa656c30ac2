* nostarve analog top: pfd, charge pump, loop filter, core and divider
.include core.spice

.subckt nostarve ref rst_n ref_active iref clkout fb vdd vddh vss
* the lock detector's ref_active holds the pfd in reset until ref runs
xbhold pfd_rst_n ref_active vdd vss sg13g2_buf_1
xpfd ref fb pfd_rst_n up_n dn vdd vss pfd
xcp up_n dn iref ioff cp vdd vss chargepump
xlf cp vctrl vc1 vddh vss loopfilter
xcore vctrl ioff rst_n clkout div2 vdd vss core

* divide by 4 after the core's first stage, each dff toggling on its own qb
xdiv4 div2 div4b rst_n div4 div4b vdd vss dff
xdiv8 div4 fbb rst_n fb fbb vdd vss dff

* wire loads, estimated for a 60 x 250 um filter beside a 40 x 40 um core
xwvctrl vctrl vss cparasitic C=25f
xwcp cp vss cparasitic C=5f
xwioff ioff vss cparasitic C=10f
xwup up_n vss cparasitic C=5f
xwdn dn vss cparasitic C=5f
xwhold pfd_rst_n vss cparasitic C=5f
xwfb fb vss cparasitic C=10f
xwdiv2 div2 vss cparasitic C=3f
xwdiv4 div4 vss cparasitic C=3f
.ends nostarve

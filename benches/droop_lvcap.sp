nostarve droop_lvcap: the droop bench with a thin-oxide C1 in place of the hv PMOS array
.include $ROOT/spice/core.spice

* Loop filter twin: R2, C3, C2 and R1 as in the loopfilter cell, C1 from sg13_lv_nmos
* with its gate on vc1 and source, drain and body on vss. An AC run at 100 kHz on
* tt, 27 C gives 1.103 pF for one 10 x 10 um device at vc1 = 0.432 V (the tt lock
* point) against 60.21 pF for the hv array, so 55 of them (5500 um2) match C1
* within 1%. At ff, 85 C and 0.444 V they give 63.4 pF against 62.2 pF. The twin
* keeps the vddh pin, unused, so that it drops in where the loopfilter sits.
.subckt loopfilter_lvcap cp vctrl vc1 vddh vss
xc2 vctrl vss cap_cmim w=40.0e-6 l=40.0e-6 m=1
xr1 vctrl vc1 vss rppd w=1.0e-6 l=19.0e-6 m=1 b=0
xm1 vss vc1 vss vss sg13_lv_nmos w=10u l=10u ng=1 m=55
xr2 cp vctrl vss rppd w=1.0e-6 l=8.0e-6 m=1 b=0
xc3 cp vss cap_cmim w=18.0e-6 l=18.0e-6 m=1
.ends loopfilter_lvcap

.param vc=0.45 rhold=2k kick=1
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vhv vddh 0 {vddh}
iref vdd iref 10u

* pfd held in reset, so the pump stays off while ref and fb keep running
vrst rstgen 0 0
rrst rstgen rst_n 200
vref refgen 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rref refgen ref 200
vfb fbgen 0 pulse(0 {vdd} 12n 100p 100p 19.9n 40n)
rfb fbgen fb 200

xpfd ref fb rst_n up_n dn vdd 0 pfd
xcp up_n dn iref ioff cp vdd 0 chargepump
xlf cp vctrl vc1 vddh 0 loopfilter_lvcap

* core input stage and offset leg as load, ring at rest during the droop runs
vrun run 0 {vdd}
xcore vctrl ioff run clkout div2 vdd 0 core
cload clkout 0 200f
xwvctrl vctrl 0 cparasitic C=25f

* the lock point search holds cp through rhold; the droop runs open it
vhold hold 0 {vc}
rhold hold cp {rhold}

* ring kick through the first node's load inverter, at 4 ns
vkick kickg 0 pulse(0 {vdd*kick} 4n 50p 50p 0.5n 1)
xkick xcore.xvco.dummy1 kickg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.ic v(cp)={vc} v(vctrl)={vc} v(vc1)={vc}

.control
set num_threads=1
save v(vctrl) v(clkout) v(vdd)
setplot const
let target = 200e6
let settle = 20e-9
let ctot = 60e-12 + 2.4e-12
op
let vs = v(vdd)
set vtext = "$&vs"
setplot const
destroy all
let vsup = $vtext
let vhalf = vsup / 2

* lock point: secant search for 200 MHz from two guesses
let vrun = vector(4) * 0
let frun = vector(4) * 0
let vrun[0] = 0.35
let vrun[1] = 0.55
let k = 0
while k < 3
  let vnow = vrun[k]
  alterparam vc=$&vnow
  reset
  * 50 ps step cap: at 80 ps the run at ff with wcs passives hung at the 30 ns ref edge.
  * 100 ns holds five clkout rises after settling down to about 60 MHz
  tran 100p 100n 0 50p
  meas tran ta when v(clkout)=$&vhalf rise=1 td=$&settle
  meas tran tb when v(clkout)=$&vhalf rise=5 td=$&settle
  let fnow = 4 / (tb - ta)
  set ftext = "$&fnow"
  setplot const
  destroy all
  let frun[k] = $ftext
  echo "search vctrl $&vnow V f $ftext Hz"
  if k >= 1
    if k < 3
      let step = frun[k] - frun[k - 1]
      if abs(step) > 1e3
        let vrun[k + 1] = vrun[k] - (frun[k] - target) * (vrun[k] - vrun[k - 1]) / step
      else
        let vrun[k + 1] = vrun[k]
      end
    end
  end
  let k = k + 1
end
let vlock = vrun[3]
let flock_mhz = frun[2] / 1e6

* droop at the lock point, then at the bottom of the control range
alterparam rhold=1e10
alterparam kick=0
let vpoint = vector(2)
let vpoint[0] = vlock
let vpoint[1] = 0.3
let drift = vector(2) * 0
let k = 0
while k < 2
  let vnow = vpoint[k]
  alterparam vc=$&vnow
  reset
  tran 1n 1.25u

  * averages over 50 ns at each end of the 1 us window
  meas tran vstart avg v(vctrl) from=200n to=250n
  meas tran vend avg v(vctrl) from=1.2u to=1.25u
  let dv = vend - vstart
  set dtext = "$&dv"
  setplot const
  destroy all
  let drift[k] = $dtext
  let k = k + 1
end

* leakage with the same total capacitance as the droop bench, so the two compare directly
let drift_mv = drift[0] * 1e3
let droop_mv = abs(drift_mv)
let droop_0p3v_mv = abs(drift[1] * 1e3)
let leakage_na = drift[0] / 1e-6 * ctot * 1e9
let leakage_0p3v_na = drift[1] / 1e-6 * ctot * 1e9
let vlock_v = vlock
print vlock_v flock_mhz droop_mv drift_mv leakage_na droop_0p3v_mv leakage_0p3v_na
.endc
.end

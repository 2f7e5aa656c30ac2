nostarve droop: pump held off by reset, control drift over 1 us at the loop's lock point and at 0.3 V
.include $ROOT/spice/core.spice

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
xlf cp vctrl vc1 vddh 0 loopfilter

* the core's input stage and offset leg load vctrl as in lock. Its ring is kicked
* only for the lock point search; in the droop runs it rests balanced, so vctrl
* sees the input stage's DC load without the ring's kickback, at a fraction of
* the CPU time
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

* lock point: secant search for 200 MHz from two guesses; leakage changes slowly
* with vctrl, so the last secant step is taken without a run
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

* leakage into the filter, with C1 and C2 at their drawn size
let drift_mv = drift[0] * 1e3
let droop_mv = abs(drift_mv)
let droop_0p3v_mv = abs(drift[1] * 1e3)
let leakage_na = drift[0] / 1e-6 * ctot * 1e9
let leakage_0p3v_na = drift[1] / 1e-6 * ctot * 1e9
let vlock_v = vlock
print vlock_v flock_mhz droop_mv drift_mv leakage_na droop_0p3v_mv leakage_0p3v_na
.endc
.end

* nostarve pump and pfd bench circuit at the loop's own lock point, shared by pumppfd
* and pumptail: the circuit, then the search for the lock point, after which the
* pump runs of each deck follow in its own control section
.include ../spice/core.spice
.option method=gear reltol=1e-4

* 1 Tohm from every node to ground: the idle pump's output is a node of a few fF
* between off devices, on which some mismatch samples stopped with "timestep too
* small"; it carries under 1 pA, under 0.05 aC in a reference cycle
.option rshunt=1e12
.param vc=0.5 run=0 kick=1 stop=0 hold=1

* supplies and bias
vdd vdd 0 {vdd}
vhv vddh 0 {vddh}
ibias vdd iref 10u
vrst rstgen 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rstgen rst_n 200

* ref through 200 ohm with 100 ps edges, into the pfd and the detector's buffer;
* its 130 ps delay matches the dff's clock to q at tt, so fb arrives nearly in phase.
* Two cycles in phase at 25 MHz, the second one measured, then fb 4 ns late to read
* Iup, then fb alone with ref left high to read Idn. Each input falls 3 ns after it
* rises, once the pump is off, so that the falling edges land among the time steps
* of the rising ones. The points at 92 to 101.8 ns put time steps on the edges of
* the current readings, which a 1 ns step could otherwise miss.
vref refsrc 0 pwl(0 0 10.13n 0 10.23n {vdd*run} 13.13n {vdd*run} 13.23n 0
+ 50.13n 0 50.23n {vdd*run} 53.13n {vdd*run} 53.23n 0
+ 90.13n 0 90.23n {vdd*run} 92n {vdd*run} 93.5n {vdd*run} 99.8n {vdd*run} 101.8n {vdd*run})
rref refsrc ref 200
xbref refbuf ref vdd 0 sg13g2_buf_1

* fb from a toggle dff, loaded like the divider's last stage
vdclk dclksrc 0 pwl(0 0 9.9n 0 10n {vdd*run} 10.9n {vdd*run} 11n 0
+ 12.9n 0 13n {vdd*run} 13.9n {vdd*run} 14n 0
+ 49.9n 0 50n {vdd*run} 50.9n {vdd*run} 51n 0
+ 52.9n 0 53n {vdd*run} 53.9n {vdd*run} 54n 0
+ 93.9n 0 94n {vdd*run} 94.9n {vdd*run} 95n 0
+ 95.4n 0 95.5n {vdd*run} 96.4n {vdd*run} 96.5n 0
+ 96.9n 0 97n {vdd*run} 97.9n {vdd*run} 98n 0)
rdclk dclksrc dclk 200
xdfb dclk fbb rst_n fb fbb vdd 0 dff
xbfb fbbuf fb vdd 0 sg13g2_buf_1
xwfb fb 0 cparasitic C=10f

* pump inputs reach the pfd through links that a pass can open to run one side alone
xpfd ref fb rst_n upp dnp vdd 0 pfd
rupl upp up_n 1
ruph up_n vdd 1e12
rdnl dnp dn 1
rdnh dn 0 1e12
xcp up_n dn iref ioff pout vdd 0 chargepump
vsense pout cp 0
xlf cp vctrl vc1 vddh 0 loopfilter

* the core loads vctrl and the offset leg as in the loop, and finds the lock point
xcore vctrl ioff rst_n clkout div2 vdd 0 core
cload clkout 0 200f
vkick kickg 0 pulse(0 {vdd} {2n + (1 - kick)} 50p 50p 0.5n 1)
xkick xcore.xvco.dummy1 kickg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* The ring does not rest at its balanced point by itself: it starts within a few ns
* and then sets the time step of the whole pump run. In the pump runs a kit NMOS
* holds vbn at ground, which stops the NMOS starve devices and parks every ring node
* high. vctrl and ioff only see gates there, so they keep their DC load, and at a
* tight tolerance spe read the same within 0.03 ps with the ring held or running.
vstop stopg 0 {vdd*stop}
xstop xcore.xvco.vbn stopg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* wire loads as placed at the top level
xwup up_n 0 cparasitic C=5f
xwdn dn 0 cparasitic C=5f
xwvctrl vctrl 0 cparasitic C=25f
xwcp cp 0 cparasitic C=5f
xwioff ioff 0 cparasitic C=10f

* The lock point search holds cp through 2 kohm with ref and the dff clock quiet.
* In the pump runs the hold only sets the operating point and is open (10 Gohm)
* from the first time step on.
vhold hold 0 {vc}
rhold hold cp r={2k + (1 - hold)*(time > 0 ? 1e10 : 0)}

.control
set num_threads=1
save vsense#branch up_n dn vctrl ref fb clkout
setplot const
let target = 200e6
let vsup = @vdd[dc]
let half = vsup / 2

* Lock point: three short runs of the kicked ring, then a last secant step
* without a run. After the kick at 2 ns the bias lines take until about 20 ns to
* reach their running values (longest at ff), so a period that starts after 21 ns
* reads within 0.1% of the settled ring. The first run only places the second near
* 200 MHz, so it reads the period after 12 ns, up to 2% short at ff, and runs long
* enough for a ring down to about 60 MHz, as in the kit's reading at ss. Its guess for
* the gain lies inside the corners' 400 to 510 MHz/V. The search runs at reltol
* 1e-3, which reads the ring 0.3% slower than 1e-4, about 1 mV on the lock point,
* and keeps the 80 ps step cap, without which the periods scattered by 1%.
option reltol=1e-3
let vrun = vector(3) * 0
let frun = vector(3) * 0
let vrun[0] = 0.5
let kvguess = 420e6
let settle = 12e-9
let tstop = 45e-9
let k = 0
while k < 3
  let vnow = vrun[k]
  alter vhold dc=$&vnow
  tran 100p $&tstop 0 80p
  meas tran ta when v(clkout)=$&half rise=1 td=$&settle
  meas tran tb when v(clkout)=$&half rise=2 td=$&settle
  let fnow = 1 / (tb - ta)
  set ftext = "$&fnow"
  setplot const
  destroy all
  let frun[k] = $ftext
  echo "search vctrl $&vnow V f $ftext Hz"
  if k = 0
    let vnext = vrun[0] + (target - frun[0]) / kvguess
  else
    let step = frun[k] - frun[k - 1]
    if abs(step) > 1e3
      let vnext = vrun[k] - (frun[k] - target) * (vrun[k] - vrun[k - 1]) / step
    else
      let vnext = vrun[k]
    end
  end
  let vnext = max(min(vnext, vsup - 0.1), 0.1)
  if k < 2
    let vrun[k + 1] = vnext
  end

  * The next run aims at 200 MHz and misses it by less than 60% of this run's
  * error, so it reads its period within two periods of that slowest case
  let fslow = target - 0.6 * abs(target - frun[k])
  let settle = 21e-9
  let tstop = settle + 2 / fslow + 0.5e-9
  let k = k + 1
end
let vlock = vnext
let vlock_v = vlock
let flock_mhz = frun[2] / 1e6

* the pump runs start from a new parse, which restores reltol 1e-4
alterparam vc=$&vlock
alterparam hold=0
alterparam run=1
alterparam kick=0
alterparam stop=1
reset
.endc

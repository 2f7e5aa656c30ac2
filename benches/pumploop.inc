* nostarve pump and pfd bench circuit at the loop's own lock point, shared by pumppfd
* and pumptail: the circuit, then the search for the lock point, after which the
* pump runs of each deck follow in its own control section
.include ../spice/core.spice
.option method=gear reltol=1e-4

* 1 Tohm from every node to ground: the idle pump's output is a node of a few fF
* between off devices, on which some mismatch samples stopped with "timestep too
* small"; it carries under 1 pA, under 0.05 aC in a reference cycle
.option rshunt=1e12
.param vc=0.45 rhold=2k run=1 kick=1

* supplies and bias
vdd vdd 0 {vdd}
vhv vddh 0 {vddh}
ibias vdd iref 10u
vrst rstgen 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstgen rst_n 200

* ref through 200 ohm with 100 ps edges, into the pfd and the detector's buffer;
* its 130 ps delay matches the dff's clock to q at tt, so fb arrives nearly in phase
vref refsrc 0 pulse(0 {vdd*run} 10.13n 100p 100p 19.9n 40n)
rref refsrc ref 200
xbref refbuf ref vdd 0 sg13g2_buf_1

* fb from a toggle dff, loaded like the divider's last stage. Its clock edges put fb
* in phase with ref for three cycles, then 4 ns late and 4 ns early to read Icp.
vdclk dclksrc 0 pwl(0 0 9.9n 0 10n {vdd*run} 19.9n {vdd*run} 20n 0
+ 29.9n 0 30n {vdd*run} 39.9n {vdd*run} 40n 0
+ 49.9n 0 50n {vdd*run} 59.9n {vdd*run} 60n 0
+ 69.9n 0 70n {vdd*run} 79.9n {vdd*run} 80n 0
+ 89.9n 0 90n {vdd*run} 99.9n {vdd*run} 100n 0
+ 109.9n 0 110n {vdd*run} 119.9n {vdd*run} 120n 0
+ 133.9n 0 134n {vdd*run} 143.9n {vdd*run} 144n 0
+ 149.9n 0 150n {vdd*run} 159.9n {vdd*run} 160n 0
+ 165.9n 0 166n {vdd*run} 175.9n {vdd*run} 176n 0
+ 186.9n 0 187n {vdd*run} 196.9n {vdd*run} 197n 0)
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

* the core loads vctrl and the offset leg as in the loop, and finds the lock point.
* Its ring is kicked only for the search; in the pump runs it rests balanced, which
* loads vctrl and ioff with the same DC currents at a fraction of the CPU time.
xcore vctrl ioff rst_n clkout div2 vdd 0 core
cload clkout 0 200f
vkick kickg 0 pulse(0 {vdd*kick} 4n 50p 50p 0.5n 1)
xkick xcore.xvco.dummy1 kickg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* wire loads as placed at the top level
xwup up_n 0 cparasitic C=5f
xwdn dn 0 cparasitic C=5f
xwvctrl vctrl 0 cparasitic C=25f
xwcp cp 0 cparasitic C=5f
xwioff ioff 0 cparasitic C=10f

* the lock point search holds cp through rhold with ref and the dff clock quiet;
* the pump runs open it
vhold hold 0 {vc}
rhold hold cp {rhold}
.ic v(cp)={vc} v(vctrl)={vc} v(vc1)={vc}

.control
set num_threads=1
save vsense#branch up_n dn vctrl vdd ref fb clkout cp
setplot const
let target = 200e6
let settle = 20e-9
op
let vs = v(vdd)
set vtext = "$&vs"
setplot const
destroy all
let vsup = $vtext
let half = vsup / 2

* lock point: secant search for 200 MHz from two guesses; the pump's currents
* change slowly with vctrl, so the last secant step is taken without a run
alterparam run=0
let vrun = vector(4) * 0
let frun = vector(4) * 0
let vrun[0] = 0.35
let vrun[1] = 0.55
let k = 0
while k < 3
  let vnow = vrun[k]
  alterparam vc=$&vnow
  reset
  tran 100p 70n 0 80p
  meas tran ta when v(clkout)=$&half rise=1 td=$&settle
  meas tran tb when v(clkout)=$&half rise=5 td=$&settle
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
let vlock_v = vlock
let flock_mhz = frun[2] / 1e6
alterparam vc=$&vlock
alterparam rhold=1e10
alterparam run=1
alterparam kick=0
.endc

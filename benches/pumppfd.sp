nostarve pump and pfd: net charge per cycle at the loop's own lock point, fb from a toggle dff
.include $ROOT/spice/core.spice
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

* both sides
reset
tran 20p 190n 0 0.2n
meas tran qnet integ vsense#branch from=88n to=128n
meas tran vctrl_pp pp v(vctrl) from=89n to=128n
meas tran tref when v(ref)=$&half rise=1 td=88n
meas tran tfb when v(fb)=$&half rise=1 td=88n
meas tran iup avg vsense#branch from=132n to=133.5n
meas tran idn avg vsense#branch from=167.8n to=169.8n
meas tran tupon when up_n=$&half fall=1 td=88n
meas tran tupoff when up_n=$&half rise=1 td=88n
meas tran tdnon when dn=$&half rise=1 td=88n
meas tran tdnoff when dn=$&half fall=1 td=88n
let icp = (iup - idn)/2

* spe as the lock bench reads it: the input offset at which the net charge is zero.
* The net charge grows with the offset at Iup while fb is late and at Idn while it
* is early, so the charge at zero offset comes first.
let inputs_ps = (tfb - tref)*1e12
if inputs_ps > 0
  let qzero = qnet - iup*inputs_ps*1e-12
else
  let qzero = qnet + idn*inputs_ps*1e-12
end
if qzero > 0
  let spe_ps = qzero/idn*1e12
else
  let spe_ps = -qzero/iup*1e12
end
let icp_up_ua = iup*1e6
let icp_dn_ua = -idn*1e6
let qnet_fc = qnet*1e15
let qzero_fc = qzero*1e15
let ripple_inphase_mv = vctrl_pp*1e3
let t_rst_ps = (tdnoff - tdnon)*1e12
if tupoff - tupon < tdnoff - tdnon
  let t_rst_ps = (tupoff - tupon)*1e12
end
let skew_on_ps = (tdnon - tupon)*1e12 - inputs_ps
let skew_off_ps = (tdnoff - tupoff)*1e12
print vlock_v flock_mhz spe_ps inputs_ps ripple_inphase_mv qnet_fc qzero_fc icp_up_ua icp_dn_ua t_rst_ps skew_on_ps skew_off_ps

* up side alone
alter rdnl 1e12
alter rdnh 1
tran 20p 110n 0 0.2n
meas tran tupon when up_n=$&half fall=1 td=88n
meas tran tupoff when up_n=$&half rise=1 td=88n
let tend = tupoff + 10n
meas tran qwin integ vsense#branch from=tupon to=tupoff
meas tran qtail integ vsense#branch from=tupoff to=tend
let q_up_win_fc = qwin*1e15
let q_up_tail_fc = qtail*1e15
print q_up_win_fc q_up_tail_fc

* each tran opens a new plot, so the up tail is carried as text
set uptail = "$&q_up_tail_fc"

* down side alone
alter rdnl 1
alter rdnh 1e12
alter rupl 1e12
alter ruph 1
tran 20p 110n 0 0.2n
meas tran tdnon when dn=$&half rise=1 td=88n
meas tran tdnoff when dn=$&half fall=1 td=88n
let tend = tdnoff + 10n
meas tran qwin integ vsense#branch from=tdnon to=tdnoff
meas tran qtail integ vsense#branch from=tdnoff to=tend
let q_dn_win_fc = -qwin*1e15
let q_dn_tail_fc = -qtail*1e15
let tail_mismatch_fc = $uptail - q_dn_tail_fc
print q_dn_win_fc q_dn_tail_fc tail_mismatch_fc
.endc
.end

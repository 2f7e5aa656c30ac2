* nostarve VCO phase noise at 1 MHz offset, an estimate from .noise of one ring stage
*
* This is an estimate, not a periodic noise analysis. One copy of a ring stage is
* biased at its switching point, its starve gates on the vco's own bias lines at the
* 200 MHz lock point, and the estimate adds three terms:
*
*   white, stage's own devices (impulse sensitivity function of a ring)
*     L1 = N Grms^2 Sw / (2 qmax^2 (2 pi df)^2),  Grms^2 = 2 pi^2 / (3 eta^3 N^3)
*     Sw   output short-circuit current noise of a stage with quiet bias lines, taken
*          at f0 where it is white; N = 5, eta = 0.75 (transition share of a period)
*     qmax = C Vdd = I / (N f0), from f = I / (N C Vdd), I the stage current
*   slow noise of the starve devices, each one modulating its own stage's edges
*     L2 = f0^2 Ss / (8 N I^2 df^2),  Ss the stage's Ip + In noise at df, quiet bias
*   bias chain, common to all stages (rppd, input device, diodes, mirror, offset leg)
*     L3 = Kv^2 Sv / (2 df^2),  Sv its noise referred to vctrl through Ip + In, and
*     Kv the tuning slope at the lock point from this deck's own runs
*
* Assumptions: every stage is alike and its sources are independent of the others',
* the switching-point bias stands for the whole transition, and the loop is open.

.include $ROOT/spice/core.spice

.param vc=0.5 cbig=1
vdd vdd 0 {vdd}
vctl vctrl 0 {vc} ac 1
vrst rstgen 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstgen rst_n 200
iref vdd iref 10u
cload clkout 0 200f
xcp vdd 0 iref ioff vctrl vdd 0 chargepump
xcore vctrl ioff rst_n clkout div2 vdd 0 core
.ic v(xcore.xvco.n1)=0

* stage A: one ring stage slice with its node load, its starve gates on the real
* bias lines; the sense sources split Ip and In
vpa vdd spa 0
xsa ina ya ioff xcore.xvco.vbn spa sna vcostage
xla ya loada vdd 0 vcoload
vna sna 0 0

* the input self-biases at the switching point and is held quiet by 1 F, and the
* output is shorted into the same node through a sense source
voa ya ina 0
cba ina 0 {cbig}

* stage B: the same stage with its starve gates behind 1 Mohm and 1 F, so only its
* own devices make noise
rgpb ioff gpb 1meg
cgpb gpb vdd {cbig}
rgnb xcore.xvco.vbn gnb 1meg
cgnb gnb 0 {cbig}
vpb vdd spb 0
xsb inb yb gpb gnb spb snb vcostage
xlb yb loadb vdd 0 vcoload
vnb snb 0 0
vob yb inb 0
cbb inb 0 {cbig}

* current probes as voltages, 1 V per A
hsuma suma 0 poly(2) vpa vna 0 1 1
hsumb sumb 0 poly(2) vpb vnb 0 1 1
houtb outb 0 vob 1

* rppd check: a kit resistor against an ideal one of the same value, which the
* control block sets
irchk 0 rchk 10u
xrchk rchk 0 0 rppd w=1.0e-6 l=40.0e-6 m=1 b=0
irr 0 rr 10u
rref rr 0 20k

* KLU breaks .noise, so the sparse solver is kept. A .save line would hide the noise
* vectors too, and the analysis would not run, so every node is kept.
.option sparse
.option method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let target = 200e6
let settle = 15e-9
let offset = 1e6
let nstage = 5
let eta = 0.75
op
let vs = v(vdd)
set vtext = "$&vs"
setplot const
destroy all
let vsup = $vtext
let vhalf = vsup / 2

* secant search for the 200 MHz lock point, then the slope over +-10 mV; the 1 F
* capacitors stall the transient, so they shrink while it runs
alterparam cbig=1e-12
let vrun = vector(5) * 0
let frun = vector(5) * 0
let vrun[0] = 0.45
let vrun[1] = 0.55

* two secant steps, the second taken without a run, then the slope around it. The
* second step lands within 0.5% of 200 MHz at every corner (200.6 MHz at
* ff_1p08V_85C in the CI run of commit 286a8df, where the first step is the largest),
* which moves the estimate by far less than its own accuracy.
let k = 0
while k < 5
  if k = 3
    let vrun[3] = vlock - 0.01
    let vrun[4] = vlock + 0.01
  end
  let vnow = vrun[k]
  alterparam vc=$&vnow
  reset
  tran 100p 110n
  meas tran ta when v(clkout)=$&vhalf rise=1 td=$&settle
  meas tran tb when v(clkout)=$&vhalf rise=9 td=$&settle
  let fnow = 8 / (tb - ta)
  set ftext = "$&fnow"
  setplot const
  destroy all
  let frun[k] = $ftext
  echo "search vctrl $&vnow V f $ftext Hz"
  if k >= 1
    if k < 3
      let step = frun[k] - frun[k - 1]
      if abs(step) > 1e3
        let vnext = vrun[k] - (frun[k] - target) * (vrun[k] - vrun[k - 1]) / step
      else
        let vnext = vrun[k]
      end
      if k = 1
        let vrun[2] = vnext
      else
        let vlock = vnext
      end
    end
  end
  let k = k + 1
end
let kv = (frun[4] - frun[3]) / 0.02
let flock_mhz = (frun[3] + frun[4]) / 2e6

* operating point and noise at the lock point
alterparam vc=$&vlock
alterparam cbig=1
reset
op
let ist = i(vpa)
let rv = v(rchk) / 10e-6
set itext = "$&ist"
set rtext = "$&rv"
setplot const
destroy all
let istage = $itext
let qmax = istage / (nstage * target)
alter rref = $rtext

noise v(suma) vctl lin 1 $&offset $&offset
set t1 = "$&onoise_spectrum"
set t2 = "$&inoise_spectrum"
noise v(sumb) vctl lin 1 $&offset $&offset
set t3 = "$&onoise_spectrum"
noise v(outb) vctl lin 1 $&target $&target
set t4 = "$&onoise_spectrum"
noise v(rchk) vctl lin 1 $&offset $&offset
set t5 = "$&onoise_spectrum"
noise v(rr) vctl lin 1 $&offset $&offset
set t6 = "$&onoise_spectrum"
setplot const
let sa = ($t1)^2
let sv_a = ($t2)^2
let ss = ($t3)^2
let sw = ($t4)^2
let rppd_noise_ratio = ($t5)^2 / ($t6)^2

* bias part of stage A's Ip + In, referred to vctrl
let sv_bias = (sa - ss) * sv_a / sa

let grms2 = 2 * pi^2 / (3 * eta^3 * nstage^3)
let l1 = nstage * grms2 * sw / (2 * qmax^2 * (2 * pi * offset)^2)
let l2 = target^2 * ss / (8 * nstage * istage^2 * offset^2)
let l3 = kv^2 * sv_bias / (2 * offset^2)

echo "note: pn_1mhz_dbc is an estimate from .noise of one stage at the lock point,"
echo "note: not a periodic noise analysis; see the deck's header for the formula"
let pn_1mhz_dbc = 10 * log10(l1 + l2 + l3)
let pn_stage_white_dbc = 10 * log10(l1)
let pn_stage_slow_dbc = 10 * log10(l2)
let pn_bias_dbc = 10 * log10(l3)
let vctrl_lock_v = vlock
let kv_mhz_per_v = kv / 1e6
let stage_current_ua = istage * 1e6
let bias_noise_nv = sqrt(sv_bias) * 1e9
print pn_1mhz_dbc pn_stage_white_dbc pn_stage_slow_dbc pn_bias_dbc vctrl_lock_v flock_mhz kv_mhz_per_v stage_current_ua bias_noise_nv rppd_noise_ratio
.endc
.end

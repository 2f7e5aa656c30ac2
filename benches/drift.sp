nostarve drift of the held-off control after a long reference loss
.option method=gear reltol=1e-4

* While ref is absent, ref_active holds the pfd in reset, so the pump is off and
* the control node sees only the pump's held-off leakage, the vco input's gate
* current and the loop filter. The sweep source sets cp, vctrl and vc1 together
* (R1 and R2 carry no current at DC) and reads the net current into them; an AC
* run at 10 kHz gives the filter's capacitance that this current charges.
vdd vdd 0 {vdd}
vss vss 0 0
vhv vddh 0 {vddh}
vctl ctl 0 dc 0.3 ac 1

vrst rstgen 0 0
rrst rstgen pfd_rst_n 200
rref ref vss 200
rfb fb vss 200
xpfd ref fb pfd_rst_n up_n dn vdd vss pfd
ibias vdd iref 10u
xcp up_n dn iref ioff ctl vdd vss chargepump
xbias ctl ioff vbn vdd vss vcobias
xlf ctl ctl ctl vddh vss loopfilter

.control
set num_threads=1

* the filter's capacitance at the middle of the range
op
let vs = v(vdd)
set vtext = "$&vs"
alter vctl dc = 0.55
ac lin 1 10k 10k
let cnow = abs(imag(i(vctl))) / (2 * pi * 10e3)
set ctext = "$&cnow"
setplot const
destroy all
let vsup = $vtext
let cflt = $ctext

* net current into the control node, 10 mV steps from 0 V to vdd
dc vctl 0 $&vsup 0.01
let inet = i(vctl)
let vnode = v(ctl)
let npts = length(inet)
if npts < 60
  echo "error: the control sweep did not run"
  quit 1
end
let k = 0
while k < npts
  let vnow = vnode[k]
  let inow = inet[k]
  echo "curve vctrl $&vnow V inet $&inow A"
  let k = k + 1
end

* The drift stops where the net current crosses zero going down: below it the
* current pushes the control up, above it pulls it down. Every lock point lies
* within 0.35 to 0.8 V, so the time to settle from either end of that range,
* summed step by step as C dV / I, bounds the time from any lock point.
let veq = -1
let neq = 0
let k = 11
while k < npts - 5
  if inet[k - 1] > 0
    if inet[k] <= 0
      let veq = vnode[k - 1] + 0.01 * inet[k - 1] / (inet[k - 1] - inet[k])
      let neq = neq + 1
    end
  end
  let k = k + 1
end
if neq <> 1
  echo "error: the net current crosses zero going down $&neq times between 0.1 V and vdd"
  quit 1
end

let tlow = 0
let k = 35
while vnode[k] < veq - 0.01
  let tlow = tlow + cflt * 0.01 / inet[k]
  let k = k + 1
end
while vnode[k] > veq + 0.01
  let tlow = tlow - cflt * 0.01 / inet[k]
  let k = k - 1
end
let thigh = 0
let k = 80
while vnode[k] > veq + 0.01
  let thigh = thigh - cflt * 0.01 / inet[k]
  let k = k - 1
end
while vnode[k] < veq - 0.01
  let thigh = thigh + cflt * 0.01 / inet[k]
  let k = k + 1
end

let veq_v = veq
let t_from_0p35v_s = tlow
let t_from_0p8v_s = thigh
let c_filter_pf = cflt * 1e12
let drift_0p35v_mv_per_ms = inet[35] / cflt
let drift_0p55v_mv_per_ms = inet[55] / cflt
let drift_0p8v_mv_per_ms = inet[80] / cflt
print veq_v t_from_0p35v_s t_from_0p8v_s c_filter_pf drift_0p35v_mv_per_ms drift_0p55v_mv_per_ms drift_0p8v_mv_per_ms
.endc
.end

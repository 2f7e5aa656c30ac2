* nostarve vco tuning sweep, shared by the loop-level and drawn-core vco benches
.control
set num_threads=1

* scalars and sweeps live in the const plot, which outlasts every run
setplot const
let target = 200e6
let settle = 20e-9
op
let vs = v(vdd)
set vtext = "$&vs"
setplot const
destroy all
let vsup = $vtext
let vhalf = vsup / 2

* coarse sweep, 0.1 V steps up to vdd, frequency over 8 clkout periods
let nc = floor((vsup - 1e-6) / 0.1) + 2
let vlist = vector(nc) * 0.1
let vlist[nc - 1] = vsup
let flist = vector(nc) * 0
let fdiv = 0
let k = 0
while k < nc
  let vnow = vlist[k]
  alterparam vc=$&vnow
  reset

  * The first point is long enough for nine edges of a ring near 50 MHz; the
  * slowest seen at 0 V is 67 MHz (ff, 1.32 V, 85 C, in the kit's reading). The
  * ring only speeds up with vctrl, so each later point runs for eleven periods
  * of the one before, after the settling time.
  if k = 0
    let tstop = 200e-9
  else
    let tstop = settle + 11 / flist[k - 1] + 5e-9
  end
  tran 100p $&tstop
  meas tran ta when v(clkout)=$&vhalf rise=1 td=$&settle
  meas tran tb when v(clkout)=$&vhalf rise=9 td=$&settle
  meas tran da when v(div2)=$&vhalf rise=1 td=$&settle
  meas tran db when v(div2)=$&vhalf rise=3 td=$&settle
  let fnow = 8 / (tb - ta)
  let fd = 2 / (db - da)
  set ftext = "$&fnow"
  set fdtext = "$&fd"
  setplot const
  destroy all
  let flist[k] = $ftext
  let fdiv = $fdtext
  echo "curve vctrl $&vnow V f $ftext Hz"
  let k = k + 1
end
let f0 = flist[0]
let fmax = flist[nc - 1]

* bracket 200 MHz in the coarse sweep, then 20 mV steps across the bracket
let k = 0
let lo = -1
while k < nc - 1
  if flist[k] < target
    if flist[k + 1] >= target
      if lo < 0
        let lo = k
      end
    end
  end
  let k = k + 1
end
if lo < 0
  echo "error: 200 MHz is not reached between 0 V and vdd"
  quit 1
end
let vfine = vlist[lo] + vector(6) * 0.02
let ffine = vector(6) * 0
let ffine[0] = flist[lo]
let ffine[5] = flist[lo + 1]
let k = 1
while k < 5
  let vnow = vfine[k]
  alterparam vc=$&vnow
  reset
  tran 100p 120n
  meas tran ta when v(clkout)=$&vhalf rise=1 td=$&settle
  meas tran tb when v(clkout)=$&vhalf rise=9 td=$&settle
  let fnow = 8 / (tb - ta)
  set ftext = "$&fnow"
  setplot const
  destroy all
  let ffine[k] = $ftext
  echo "curve vctrl $&vnow V f $ftext Hz"
  let k = k + 1
end

let k = 0
let hi = -1
while k < 5
  if ffine[k] < target
    if ffine[k + 1] >= target
      let hi = k
    end
  end
  let k = k + 1
end
let slope = (ffine[hi + 1] - ffine[hi]) / (vfine[hi + 1] - vfine[hi])
let v200 = vfine[hi] + (target - ffine[hi]) / slope

* lock point: supply power, bias node and clkout edges
alterparam vc=$&v200
reset
tran 100p 120n
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup
meas tran ta when v(clkout)=$&vhalf rise=1 td=$&settle
meas tran tb when v(clkout)=$&vhalf rise=9 td=$&settle
meas tran iavg avg i(vdd) from=ta to=tb
meas tran vioff avg v(ioff) from=ta to=tb
meas tran tr10 when v(clkout)=$&v10 rise=4 td=$&settle
meas tran tr90 when v(clkout)=$&v90 rise=4 td=$&settle
meas tran tf90 when v(clkout)=$&v90 fall=4 td=$&settle
meas tran tf10 when v(clkout)=$&v10 fall=4 td=$&settle

let f0_mhz = f0 / 1e6
let f0_pct = f0 / target * 100
let vctrl_200_v = v200
let kv_mhz_per_v = slope / 1e6
let fmax_mhz = fmax / 1e6
let div2_fmax_mhz = fdiv / 1e6
let div2_ratio = 2 * fdiv / fmax
let flock_mhz = 8 / (tb - ta) / 1e6
let core_power_uw = -iavg * vsup * 1e6
let ioff_v = vioff
let rise_ps = (tr90 - tr10) * 1e12
let fall_ps = (tf10 - tf90) * 1e12
print f0_mhz f0_pct vctrl_200_v kv_mhz_per_v fmax_mhz div2_fmax_mhz div2_ratio flock_mhz core_power_uw ioff_v rise_ps fall_ps
.endc

nostarve filter leakage: the loop filter's own current at DC over the control range, as drift with the pump held off
.option method=gear reltol=1e-4

* The filter alone, its three nodes on one source through ammeters. At DC the three
* nodes sit at one voltage, so each ammeter reads what leaves its node through the
* devices: C1's gate current on vc1, the resistors' body junctions and the MIM
* capacitors elsewhere. An AC run at 10 kHz, where the filter is a plain capacitor
* (R1 C1 corner near 0.5 MHz), gives the capacitance that the leak discharges.
vss vss 0 0
vhv vddh 0 {vddh}
vflt flt 0 dc 0.3 ac 1
vmcp flt fcp 0
vmvctrl flt fvctrl 0
vmvc1 flt fvc1 0
xlf fcp fvctrl fvc1 vddh vss loopfilter

.control
set num_threads=1

* the specification's control range, 0.3 to 0.8 V, in 50 mV steps
let npts = 11
let vpts = vector(11) * 0.05 + 0.3
let ileak = vector(11) * 0
let cflt = vector(11) * 0
let k = 0
while k < npts
  let vnow = vpts[k]
  alter vflt dc = $&vnow
  op
  let inow = i(vmcp) + i(vmvctrl) + i(vmvc1)
  let ivc1 = i(vmvc1)
  set itext = "$&inow"
  set i1text = "$&ivc1"
  ac lin 1 10k 10k
  let cnow = imag(i(vmcp) + i(vmvctrl) + i(vmvc1)) / (2 * pi * 10e3)
  set ctext = "$&cnow"
  setplot const
  destroy all
  let ileak[k] = $itext
  let cflt[k] = abs($ctext)
  let rate = abs($itext) / cflt[k] * 1e-3
  let cc = cflt[k]
  echo "point vctrl $&vnow V leak_total $itext A leak_vc1 $i1text A c_filter $&cc F drift $&rate mV/us"
  let k = k + 1
end

* The worst magnitude over the range. The drift is the current over the whole
* filter's capacitance, in mV per us, the unit of the droop row.
let rate = abs(ileak) / cflt * 1e-3
let leak_na = vecmax(abs(ileak)) * 1e9
let drift_mv_per_us = vecmax(rate)
let c_filter_pf_0p3v = cflt[0] * 1e12
let c_filter_pf_0p8v = cflt[10] * 1e12
print leak_na drift_mv_per_us c_filter_pf_0p3v c_filter_pf_0p8v
.endc
.end

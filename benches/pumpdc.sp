* charge pump at DC: held-off leak and up/down match over the control range
.option method=gear reltol=1e-4

* supplies and the swept control voltage
vdd vdd 0 {vdd}
vss vss 0 0
vcp cpset 0 0.55

* held off: pfd in reset, its outputs drive the pump as in the loop
vrst rstgen 0 0
rrst rstgen rst_n 200
rref ref vss 200
rfb fb vss 200
xpfd ref fb rst_n upoff dnoff vdd vss pfd
ibiasoff 0 irefoff dc 10u
xoff upoff dnoff irefoff ioffoff cpoff vdd vss chargepump
vmoff cpoff cpset 0
xbiasoff cpset ioffoff vbnoff vdd vss vcobias

* up side alone
vuplo uplo 0 0
rupn uplo upon_n 200
rupd uplo updn 200
ibiasup 0 irefup dc 10u
xup upon_n updn irefup ioffup cpup vdd vss chargepump
vmup cpup cpset 0
xbiasup cpset ioffup vbnup vdd vss vcobias

* down side alone
vdnhi dnhi 0 {vdd}
rdnn dnhi dnup_n 200
rdnd dnhi dnon 200
ibiasdn 0 irefdn dc 10u
xdn dnup_n dnon irefdn ioffdn cpdn vdd vss chargepump
vmdn cpdn cpset 0
xbiasdn cpset ioffdn vbndn vdd vss vcobias

.control
set num_threads=1
dc vcp 0.3 0.8 0.01

* A sweep that stopped early leaves short vectors, so the run must end here.
if length(v(cpset)) < 51
  echo "error: the control sweep did not run to 0.8 V"
  quit 1
end

* the ammeters read the current out of the pump
let ileak = abs(i(vmoff))
let iupv = i(vmup)
let idnv = -i(vmdn)
let mismatch = abs(iupv - idnv)/((iupv + idnv)/2)*100
let leak_na = vecmax(ileak)*1e9
let match_pct = vecmax(mismatch)

* points 0, 25 and 50 of the sweep are 0.3, 0.55 and 0.8 V
let iup_ua_0p30 = iupv[0]*1e6
let iup_ua_0p55 = iupv[25]*1e6
let iup_ua_0p80 = iupv[50]*1e6
let idn_ua_0p30 = idnv[0]*1e6
let idn_ua_0p55 = idnv[25]*1e6
let idn_ua_0p80 = idnv[50]*1e6

* the loop keeps its phase margin for Icp from 25 to 50 uA over the vco's gain
let icp_min_ua = min(vecmin(iupv), vecmin(idnv))*1e6
let icp_max_ua = max(vecmax(iupv), vecmax(idnv))*1e6
print leak_na match_pct icp_min_ua icp_max_ua
print iup_ua_0p30 iup_ua_0p55 iup_ua_0p80 idn_ua_0p30 idn_ua_0p55 idn_ua_0p80

* whole sweep, for the datasheet's plot
let k = 0
while k < length(iupv)
  let vnow = v(cpset)[k]
  let unow = iupv[k]
  let dnow = idnv[k]
  let lnow = i(vmoff)[k]
  echo "curve vctrl $&vnow V iup $&unow A idn $&dnow A off $&lnow A"
  let k = k + 1
end
.endc
.end

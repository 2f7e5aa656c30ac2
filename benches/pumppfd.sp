nostarve pump and pfd: net charge per cycle at the loop's own lock point, fb from a toggle dff
.include pumploop.inc

.control
* both sides
tran 20p 102n 0 1n
meas tran qnet integ vsense#branch from=48n to=88n
meas tran vctrl_pp pp v(vctrl) from=49n to=88n
meas tran tref when v(ref)=$&half rise=1 td=48n
meas tran tfb when v(fb)=$&half rise=1 td=48n
meas tran iup avg vsense#branch from=92n to=93.5n
meas tran idn avg vsense#branch from=99.8n to=101.8n
meas tran tupon when up_n=$&half fall=1 td=48n
meas tran tupoff when up_n=$&half rise=1 td=48n
meas tran tdnon when dn=$&half rise=1 td=48n
meas tran tdnoff when dn=$&half fall=1 td=48n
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
.endc
.end

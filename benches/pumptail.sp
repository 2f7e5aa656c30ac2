nostarve pump tails: charge of each side inside and after its reset window, at the loop's own lock point
.include pumploop.inc

.control
* up side alone
alter rdnl 1e12
alter rdnh 1
tran 20p 64n 0 1n
meas tran tupon when up_n=$&half fall=1 td=48n
meas tran tupoff when up_n=$&half rise=1 td=48n
let tend = tupoff + 10n
meas tran qwin integ vsense#branch from=tupon to=tupoff
meas tran qtail integ vsense#branch from=tupoff to=tend
let q_up_win_fc = qwin*1e15
let q_up_tail_fc = qtail*1e15
print vlock_v flock_mhz q_up_win_fc q_up_tail_fc

* each tran opens a new plot, so the up tail is carried as text
set uptail = "$&q_up_tail_fc"

* down side alone
alter rdnl 1
alter rdnh 1e12
alter rupl 1e12
alter ruph 1
tran 20p 64n 0 1n
meas tran tdnon when dn=$&half rise=1 td=48n
meas tran tdnoff when dn=$&half fall=1 td=48n
let tend = tdnoff + 10n
meas tran qwin integ vsense#branch from=tdnon to=tdnoff
meas tran qtail integ vsense#branch from=tdnoff to=tend
let q_dn_win_fc = -qwin*1e15
let q_dn_tail_fc = -qtail*1e15
let tail_mismatch_fc = $uptail - q_dn_tail_fc
print q_dn_win_fc q_dn_tail_fc tail_mismatch_fc
.endc
.end

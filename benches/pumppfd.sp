* pfd and charge pump into the loop filter, in-phase inputs, net charge per cycle
.option method=gear reltol=1e-4
.param vlock=0.6

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vhv vddh 0 {vddh}
vrst rstgen 0 {vdd}
rrst rstgen rst_n 200
ibias 0 iref dc 10u

* the vco's bias section loads the offset leg and vctrl as in the PLL, with the
* sizes of the vco schematic (keep them equal); the ring is left out, since it
* would double the CPU time of the 30 mismatch samples
xmin ioff vctrl src vss sg13_lv_nmos w=3u l=1u ng=1 m=1
xrs src vss vss rppd w=1.0e-6 l=75.0e-6 m=1 b=0
xmpd ioff ioff vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xmpm vbn ioff vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xmnd vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* gates of the five pmos and five nmos starve devices
xmps vdd ioff vdd vdd sg13_lv_pmos w=20u l=1u ng=5 m=1
xmns vss vbn vss vss sg13_lv_nmos w=10u l=1u ng=5 m=1
cwp ioff 0 3f
cwn vbn 0 3f

* ref and fb, in phase for four cycles, then fb 3 ns late and 3 ns early to read Icp
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rref refsrc ref 200
vfb fbsrc 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0
+ 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0
+ 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0
+ 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0
+ 173n 0 173.1n {vdd} 193n {vdd} 193.1n 0
+ 207n 0 207.1n {vdd} 227n {vdd} 227.1n 0)
rfb fbsrc fb 200

* pump inputs reach the pfd through links that a pass can open to run one side alone
xpfd ref fb rst_n upp dnp vdd vss pfd
rupl upp up_n 1
ruph up_n vdd 1e12
rdnl dnp dn 1
rdnh dn vss 1e12
xcp up_n dn iref ioff pout vdd vss chargepump
vsense pout cp 0
xlf cp vctrl vc1 vddh vss loopfilter

* wire loads as placed at the top level
cwup up_n 0 5f
cwdn dn 0 5f
cwvc vctrl 0 25f
cwcp cp 0 5f

.ic v(cp)={vlock} v(vctrl)={vlock} v(vc1)={vlock}

.control
set num_threads=1
save vsense#branch up_n dn vctrl vdd

* both sides
tran 20p 240n
let half = mean(v(vdd))/2
meas tran qnet integ vsense#branch from=128n to=168n
meas tran vctrl_pp pp v(vctrl) from=129n to=168n
meas tran iup avg vsense#branch from=171n to=172.5n
meas tran idn avg vsense#branch from=208n to=209.5n
meas tran tupon when up_n=half fall=1 td=128n
meas tran tupoff when up_n=half rise=1 td=128n
meas tran tdnon when dn=half rise=1 td=128n
meas tran tdnoff when dn=half fall=1 td=128n
let icp = (iup - idn)/2
let spe_ps = -qnet/icp*1e12
let icp_up_ua = iup*1e6
let icp_dn_ua = -idn*1e6
let qnet_fc = qnet*1e15
let ripple_inphase_mv = vctrl_pp*1e3
let t_rst_ps = (tupoff - tupon)*1e12
let skew_on_ps = (tdnon - tupon)*1e12
let skew_off_ps = (tdnoff - tupoff)*1e12
print spe_ps ripple_inphase_mv qnet_fc icp_up_ua icp_dn_ua t_rst_ps skew_on_ps skew_off_ps

* up side alone
alter rdnl 1e12
alter rdnh 1
tran 20p 170n
let half = mean(v(vdd))/2
meas tran tupon when up_n=half fall=1 td=128n
meas tran tupoff when up_n=half rise=1 td=128n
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
tran 20p 170n
let half = mean(v(vdd))/2
meas tran tdnon when dn=half rise=1 td=128n
meas tran tdnoff when dn=half fall=1 td=128n
let tend = tdnoff + 10n
meas tran qwin integ vsense#branch from=tdnon to=tdnoff
meas tran qtail integ vsense#branch from=tdnoff to=tend
let q_dn_win_fc = -qwin*1e15
let q_dn_tail_fc = -qtail*1e15
let tail_mismatch_fc = $uptail - q_dn_tail_fc
print q_dn_win_fc q_dn_tail_fc tail_mismatch_fc
.endc
.end

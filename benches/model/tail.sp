nostarve model bench: pfd reset window and pump charge at the lock point, in-phase ref and fb
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
.param vlock=@VLOCK@
vupoff upoff 0 {vdd}
vdnoff dnoff 0 0

* pfd and pump at the lock point with in-phase ref and fb: both sides, up alone, down alone
vrst rstgen 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstgen rst_n 200
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rref refsrc ref 200
vfb fbsrc 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rfb fbsrc fb 200
vhold hold 0 {vlock}

xpfdb ref fb rst_n upb_n dnb vdd vss pfd
ibiasb 0 irefb dc 10u
xcpb upb_n dnb irefb ioffb cpb vdd vss chargepump
vmb cpb hold 0
xbiasb hold ioffb vbnb vdd vss vcobias

xpfdu ref fb rst_n upu_n dnu vdd vss pfd
cdnu dnu vss 5f
ibiasu 0 irefu dc 10u
xcpu upu_n dnoff irefu ioffu cpu vdd vss chargepump
vmu cpu hold 0
xbiasu hold ioffu vbnu vdd vss vcobias

xpfdd ref fb rst_n upd_n dnd vdd vss pfd
cupd upd_n vss 5f
ibiasd 0 irefd dc 10u
xcpd upoff dnd irefd ioffd cpd vdd vss chargepump
vmd cpd hold 0
xbiasd hold ioffd vbnd vdd vss vcobias

.control
set num_threads=1
@CONTROL@
.endc
.end

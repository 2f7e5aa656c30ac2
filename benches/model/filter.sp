nostarve model bench: loop filter capacitance, resistors and leakage
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
.param vlock=@VLOCK@

* loop filter with its three nodes on one source through ammeters, for C1, C2 and C3
* from an AC run and the leakage of each node from a DC sweep
vhv vddh 0 {vddh}
vflt flt 0 dc {vlock} ac 1
vmf1 flt fcp 0
vmf2 flt fvctrl 0
vmf3 flt fvc1 0
xlfc fcp fvctrl fvc1 vddh vss loopfilter

* second filter with 10 mV across R2 and across R1, for their values at the lock point
vrhi rhi 0 {vlock + 0.01}
vrlo rlo 0 {vlock}
vmr2 rhi rcp 0
vmr1 rhi rvc1 0
xlfr rcp rlo rvc1 vddh vss loopfilter

.control
set num_threads=1
@CONTROL@
.endc
.end

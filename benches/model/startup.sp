nostarve model bench: pump and offset currents after power-up, supply and bias ramped as in the lock bench
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

* each side on alone from the start, cp held near the bottom of the control range
vsup vdd 0 pwl(0 0 20n {vdd})
vcp cpx 0 0.2
vupon upon 0 0
vupoff upoff vdd 0
vdnon dnon vdd 0
vdnoff dnoff 0 0

iup vdd irefup pwl(0 0 20n 10u)
xup upon dnoff irefup ioffup cpup vdd 0 chargepump
vmup cpup cpx 0
vmoff ioffupx ioffup 0
xbiasup 0 ioffupx vbnup vdd 0 vcobias

idn vdd irefdn pwl(0 0 20n 10u)
xdn upoff dnon irefdn ioffdn cpdn vdd 0 chargepump
vmdn cpdn cpx 0
xbiasdn 0 ioffdn vbndn vdd 0 vcobias

.control
set num_threads=1
@CONTROL@
.endc
.end

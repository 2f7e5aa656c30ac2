nostarve model bench: pump currents at DC, each side alone and held off
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
.param vlock=@VLOCK@

* each side alone and the held-off pump, each with its vco bias on the offset leg as in
* the pumpdc bench; the bench script sweeps cp from 0.6 V below ground to 0.6 V above vdd
vcp cpset 0 {vlock}
vupon upon 0 0
vupoff upoff 0 {vdd}
vdnon dnon 0 {vdd}
vdnoff dnoff 0 0
ibiasup 0 irefup dc 10u
xup upon dnoff irefup ioffup cpup vdd vss chargepump
vmup cpup cpset 0
xbiasup cpset ioffup vbnup vdd vss vcobias
ibiasdn 0 irefdn dc 10u
xdn upoff dnon irefdn ioffdn cpdn vdd vss chargepump
vmdn cpdn cpset 0
xbiasdn cpset ioffdn vbndn vdd vss vcobias
ibiasoff 0 irefoff dc 10u
xoff upoff dnoff irefoff iofoff cpoff vdd vss chargepump
vmoff cpoff cpset 0
vmbias biasin cpset 0
xbiasoff biasin iofoff vbnoff vdd vss vcobias

.control
set num_threads=1
@CONTROL@
.endc
.end

* nostarve ring VCO: bias section, five stage slices, a load inverter on every node
.subckt vco vctrl ioff out vdd vss
xbias vctrl ioff vbn vdd vss vcobias
xs1 n5 n1 ioff vbn vdd vss vcostage
xs2 n1 n2 ioff vbn vdd vss vcostage
xs3 n2 n3 ioff vbn vdd vss vcostage
xs4 n3 n4 ioff vbn vdd vss vcostage
xs5 n4 n5 ioff vbn vdd vss vcostage
xl1 n1 dummy1 vdd vss vcoload
xl2 n2 dummy2 vdd vss vcoload
xl3 n3 dummy3 vdd vss vcoload
xl4 n4 dummy4 vdd vss vcoload
xl5 n5 out vdd vss vcoload
.ends vco

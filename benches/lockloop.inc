* nostarve lock bench circuit, shared by the lock bench and its recorded variants;
* each deck adds its own vddh source (vhv) and reference generator (refgen)
.include lockcore.inc

* core supply, up in 20 ns from the start
vsup vsup 0 pwl(0 0 20n {vdd})

* bias, drawn from the core supply
iref vdd iref pwl(0 0 20n 10u)

* reset from system logic, released at 40 ns
vrst rstgen 0 pwl(0 0 40n 0 40.1n {vdd})

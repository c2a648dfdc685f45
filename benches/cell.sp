* cell: bitcell8t hold SNM and write margin

* drive the ports
vsup vdd 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vfoot foot 0 {vdd}

* ramp WBL, then WBLB, down with WWL high, and hold with WWL low between the ramps
vwwl wwl 0 pwl(0 0 1n 0 2n {vdd} 210n {vdd} 212n 0 220n 0 221n {vdd})
vwbl wbl 0 pwl(0 {vdd} 5n {vdd} 205n 0 213n 0 215n {vdd})
vwblb wblb 0 pwl(0 {vdd} 225n {vdd} 425n 0)

x1 wwl rwl wbl wblb rbl foot vdd 0 bitcell8t

* force q or qb through a resistor, 1 mohm on the forced side and 1 Tohm on the other
vsweep sweep 0 0
eforceq forceq 0 sweep 0 {vdd}
eforceqb forceqb 0 sweep 0 {vdd}
rforceq forceq x1.q 1e-3
rforceqb forceqb x1.qb 1e12

* store a one before the write ramps
.ic v(x1.q)={vdd} v(x1.qb)=0

.control
set wr_singlescale
set wr_vecnames

* sweep q, read qb
dc vsweep 0 1 0.0025
wrdata butterfly_q.txt v(x1.q) v(x1.qb)

* sweep qb, read q
alter rforceq 1e12
alter rforceqb 1e-3
dc vsweep 0 1 0.0025
wrdata butterfly_qb.txt v(x1.qb) v(x1.q)

* write a zero onto q, then onto qb
alter rforceqb 1e12
tran 0.1n 430n 0 0.5n
wrdata write_ramp.txt v(wbl) v(wblb) v(x1.q) v(x1.qb)
.endc

.end

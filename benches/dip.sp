Estrix dip bench: release delay after short dips of the rail
.include ip/bandgap.spice
.include ip/estrix.spice

* six dips to 2.6 V, 0.4 to 3 us long, 300 us apart
vsup vsrc 0 pwl(0 0 20u {vdd}
+ 300u {vdd}  300.05u 2.6 300.45u 2.6 300.5u {vdd}
+ 600u {vdd}  600.05u 2.6 600.65u 2.6 600.7u {vdd}
+ 900u {vdd}  900.05u 2.6 900.85u 2.6 900.9u {vdd}
+ 1200u {vdd} 1200.05u 2.6 1201.05u 2.6 1201.1u {vdd}
+ 1500u {vdd} 1500.05u 2.6 1501.55u 2.6 1501.6u {vdd}
+ 1800u {vdd} 1800.05u 2.6 1803.05u 2.6 1803.1u {vdd} 2100u {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p
.save v(vdd) v(rst) v(xdut.cok)
.tran 0.1u 2100u 0 0.5u

.control
run

* events.py reads the dips and releases from this table
set wr_singlescale
set wr_vecnames
wrdata events.txt v(vdd) v(rst) v(xdut.cok)
.endc
.end

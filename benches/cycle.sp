Estrix cycle bench: the whole circuit through its power cycle
* What it measures and how:
* The rail, through 1 Ohm: 0 to {vdd} (3.3 V at typical, the corner's supply
* elsewhere) in 100 us; held to 400 us; a 1 us dip to 2.6 V (100 ns edges);
* held to 700 us; a slow fall (about 1 V/ms) to 2.70 V and back in 600 us
* each way; held to 2200 us; a ramp to 0 V in 100 us. RESET_N: 100 kOhm
* to the rail and 20 pF. The deck writes time, v(vdd), v(rst) and COK to
* events.txt; benches/events.py (run after it by signoff) counts the six
* events, each only inside its window, and prints good_events.
.include ip/bandgap.spice
.include ip/estrix.spice

vsup vsrc 0 pwl(0 0 100u {vdd} 400u {vdd} 400.1u 2.6 401u 2.6 401.1u {vdd}
+ 700u {vdd} 1300u 2.70 1900u {vdd} 2200u {vdd} 2300u 0 2350u 0)
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p
.save v(vdd) v(rst) v(xdut.cok)
.tran 0.1u 2350u 0 0.5u

.control
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(vdd) v(rst) v(xdut.cok)
.endc
.end

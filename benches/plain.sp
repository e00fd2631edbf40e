Estrix plain bench: the whole circuit in a deck with no simulator aid of its own
* The rail, through 1 Ohm: up to {vdd} in 20 us, held to 400 us (released),
* down at 1 V/ms through the falling trip and V_det to 0 V, held at 0 V, and
* up again in 20 us at 4.1 ms. RESET_N: 100 kOhm to the rail and 20 pF. The
* deck takes only the project's simulator options and a 2 us maximum step,
* as a user's own testbench would. It writes time, v(vdd), v(rst) and COK to
* events.txt; benches/events.py (run after it by signoff) counts the events.
.include ip/bandgap.spice
.include ip/estrix.spice

vsup vsrc 0 pwl(0 0 20u {vdd} 400u {vdd} {400u + vdd*1m} 0 4100u 0 4120u {vdd} 4500u {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

.save v(vdd) v(rst) v(xdut.cok)
.tran 1u 4500u 0 2u

.control
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(vdd) v(rst) v(xdut.cok)
.endc
.end

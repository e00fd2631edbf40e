Estrix power-up: the started and released state that benches/released.inc records
.include ip/bandgap.spice
.include ip/estrix.spice

* rail up in 20 us and held: VREF settles, blanking ends, VCAP charges and
* RESET_N is released well before 400 us at every corner; only the last
* 1 us is kept, whose last point benches/nodeset.py reads
vsup vsrc 0 pwl(0 0 20u {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

.tran 0.5u 400u 399u 0.5u

.control
set filetype=ascii
run
write powerup.raw
.endc
.end

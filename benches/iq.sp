Estrix quiescent-current bench
.include ip/bandgap.spice
.include ip/estrix.spice

vsup vsrc 0 pwl(0 0 20u {vdd} 400u {vdd})
rsrc vsrc vdd 1
vmeas vdd vddip 0                      ; the IP's current, pull-up excluded
xdut vddip 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p
.save v(rst) i(vmeas)
.tran 0.2u 400u 0 1u

.control
run

* mean current after release
meas tran rst_v find v(rst) at=350u
meas tran iq_a avg i(vmeas) from=350u to=400u
let iq_ua = iq_a*1e6
echo "rst_v = $&rst_v"
echo "iq_ua = $&iq_ua"
.endc
.end

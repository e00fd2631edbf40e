* bandgap: the Estrix reference and its PTAT bias sinks, level above the leaf cells
.subckt bandgap vdd vss vref ib_comp ib_dly
xpreg  vdd vss vref vreg vreg kick nbias preg            ; cascoded pre-regulator
xcore  vss ca cb vru tail da db bgcore                  ; npn banks, R1, R2, input pair
xamp   vreg vss ca cb vru vref tail da db vg vg bgamp   ; core mirror, amplifier, Cc, VREF filter
xstart vdd vss vru kick vg vreg bgstart               ; start-up kicks (pass, core)
xbias  vreg vss vg nbias ib_comp ib_dly bias            ; PTAT sinks, preg's tail bias
.ends bandgap

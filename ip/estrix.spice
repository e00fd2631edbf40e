* estrix: power-on reset and brown-out monitor for the 3.3 V rail
.subckt estrix VDD VSS RESET_N
* reference, VREF = 1.040 V, and PTAT bias sinks
xbg   VDD VSS VREF ib_comp ib_dly bandgap

* rail sense: VTAP on the rising-trip ratio until GOOD
xdiv  VDD VSS VTAP GOOD divider
xcmp  VDD VSS VTAP VREF ib_comp COK comp
xuv   VDD VSS DOK uvdet

* blanking, deglitch and release timer
xdly  VDD VSS COK DOK ib_dly VCAP GOOD delay
xsch  VDD VSS VCAP REL schmitt
xout  VDD VSS REL DOK RESET_N outdrv

* estimated wire loads
* About 150 um of Metal2 each at ~0.1 fF/um plus vias; they go once the
* blocks are drawn and extracted.
cw_vref  VREF    VSS 20f
cw_ibc   ib_comp VSS 20f
cw_ibd   ib_dly  VSS 20f
cw_vtap  VTAP    VSS 20f
cw_cok   COK     VSS 20f
cw_dok   DOK     VSS 20f
cw_good  GOOD    VSS 20f
.ends estrix

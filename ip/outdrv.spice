* outdrv: open-drain RESET_N driver
.subckt outdrv vdd vss in dok rst_n

* output device, rst_n released only when in = 1 and dok = 1
xmo rst_n g vss vss sg13_hv_nmos w=4u l=0.5u   ; 46 uA at Vgs 1 V, Vds 0.3 V, ss, -40 C; small gate for xcg

* gate, NAND(in, dok)
xpi g in vdd vdd sg13_hv_pmos w=1u l=0.5u      ; charges g in ns on assert
xpd g dok vdd vdd sg13_hv_pmos w=1u l=0.5u     ; holds g at the rail while dok = 0
xni g in ns vss sg13_hv_nmos w=1u l=0.5u       ; series pair, twice the unit width
xnd ns dok vss vss sg13_hv_nmos w=1u l=0.5u

* gate coupling from the rail
* The PMOS are off while a rising rail is under about 0.7 V, so xcg carries g
* up with the rail there.
xcg g vdd cap_cmim w=12u l=12u                 ; 216 fF against about 10 fF of gate
.ends outdrv

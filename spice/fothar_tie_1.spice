.subckt fothar_tie_1 HI LO VDD VSS
* LOW NODE
* A diode-connected NMOS holds NL a little above VSS, so the PMOS that
* drives HI is on while no gate of the cell sits on a rail.
XNL NL NL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPH HI NL VDD VDD sg13_lv_pmos w=0.9u l=0.13u

* HIGH NODE
XPL NH NH VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XNH LO NH VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends

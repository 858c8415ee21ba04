* study_tie_gates: fothar_tie_1 beside a copy of its schematic's devices with a 0 V source in series with each output device's gate, which splits the supply current
vdd VDD 0 {vdd}
xtie HI LO VDD 0 fothar_tie_1

* SPLIT COPY
vsplit VDD_SPLIT 0 {vdd}
XNL NL NL 0 0 sg13_lv_nmos w=0.6u l=0.13u
XPH HI_SPLIT GATE_HI VDD_SPLIT VDD_SPLIT sg13_lv_pmos w=0.9u l=0.13u
vgate_hi GATE_HI NL 0
XPL NH NH VDD_SPLIT VDD_SPLIT sg13_lv_pmos w=0.9u l=0.13u
XNH LO_SPLIT GATE_LO 0 0 sg13_lv_nmos w=0.6u l=0.13u
vgate_lo NH GATE_LO 0

.control
op
let cell_pa = -i(vdd) * 1e12
let split_pa = -i(vsplit) * 1e12
let gate_hi_pa = i(vgate_hi) * 1e12
let gate_lo_pa = i(vgate_lo) * 1e12
print cell_pa split_pa gate_hi_pa gate_lo_pa
.endc
.end

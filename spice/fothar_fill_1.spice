.subckt fothar_fill_1 VDD VSS
.ends

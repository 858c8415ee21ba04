.subckt fothar_test_tie HI LO VDD VSS
* 1 uW at 1.2 V from VDD to VSS; the outputs' resistors carry nothing while
* the outputs are open.
rhi HI VDD 10k
rlo LO VSS 10k
rleak VDD VSS 1.44meg
.ends

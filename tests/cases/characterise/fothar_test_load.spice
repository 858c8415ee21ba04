.subckt fothar_test_load A A_N Y Y_N VBN VBP VDD VSS
ca A VSS 2f
can A_N VSS 3f
* The pins' resistors give the current sources a DC path, as a receiver's
* loads do.
ra A VDD 10k
ran A_N VDD 10k
cbn VBN VSS 4f
cbp VBP VSS 1f
ry Y VDD 10k
ryn Y_N VDD 10k
* A tail of 50 uA, 60 uW at 1.2 V
itail VDD VSS 50u
.ends

// Behavioural models of the Fothar cells.
`timescale 1ns/10ps

// MCML AND2: pairs that are not complementary give x.
`celldefine
module fothar_mcml_and2_1 (A, A_N, B, B_N, Y, Y_N, VBN, VBP);
	input A, A_N, B, B_N, VBN, VBP;
	output Y, Y_N;

	wire legal = (A ^ A_N) & (B ^ B_N);

	assign Y = legal === 1'b1 ? A & B : 1'bx;
	assign Y_N = legal === 1'b1 ? ~(A & B) : 1'bx;
endmodule
`endcelldefine

// MCML bias: VBN and VBP are analog levels with no logic value.
`celldefine
module fothar_mcml_bias_1 (IREF, VBN, VBP);
	input IREF;
	output VBN, VBP;
endmodule
`endcelldefine

`celldefine
module fothar_fill_1 ();
endmodule
`endcelldefine

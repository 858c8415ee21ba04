// Four flip-flops on one bias cell, the test deck of their pin access.
module fothar_registers4 (D0, D0_N, CLK0, CLK0_N, D1, D1_N, CLK1, CLK1_N, D2, D2_N, CLK2, CLK2_N, D3, D3_N, CLK3, CLK3_N, IREF, ITAIL, Q0, Q0_N, Q1, Q1_N, Q2, Q2_N, Q3, Q3_N);
	input D0, D0_N, CLK0, CLK0_N, D1, D1_N, CLK1, CLK1_N, D2, D2_N, CLK2, CLK2_N, D3, D3_N, CLK3, CLK3_N, IREF, ITAIL;
	output Q0, Q0_N, Q1, Q1_N, Q2, Q2_N, Q3, Q3_N;
	wire VBN, VBP;

	fothar_mcml_bias_1 bias (
		.IREF(IREF),
		.ITAIL(ITAIL),
		.VBN(VBN),
		.VBP(VBP)
	);

	fothar_mcml_dff_1 register0 (
		.D(D0),
		.D_N(D0_N),
		.CLK(CLK0),
		.CLK_N(CLK0_N),
		.Q(Q0),
		.Q_N(Q0_N),
		.VBN(VBN),
		.VBP(VBP)
	);

	fothar_mcml_dff_1 register1 (
		.D(D1),
		.D_N(D1_N),
		.CLK(CLK1),
		.CLK_N(CLK1_N),
		.Q(Q1),
		.Q_N(Q1_N),
		.VBN(VBN),
		.VBP(VBP)
	);

	fothar_mcml_dff_1 register2 (
		.D(D2),
		.D_N(D2_N),
		.CLK(CLK2),
		.CLK_N(CLK2_N),
		.Q(Q2),
		.Q_N(Q2_N),
		.VBN(VBN),
		.VBP(VBP)
	);

	fothar_mcml_dff_1 register3 (
		.D(D3),
		.D_N(D3_N),
		.CLK(CLK3),
		.CLK_N(CLK3_N),
		.Q(Q3),
		.Q_N(Q3_N),
		.VBN(VBN),
		.VBP(VBP)
	);
endmodule

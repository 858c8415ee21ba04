// Checks the block's 4-bit MCML adder on every input case.
`timescale 1ns/1ps

module adder_bench;
	// The longest ripple, A0 to CO, takes under 4 ns on the specify delays.
	localparam SETTLE = 20;

	reg [3:0] a, b;
	reg ci;
	wire [3:0] s, s_n;
	wire co, co_n, tie_hi, tie_lo;

	fothar_adder4 adder (
		.A0(a[0]), .A0_N(~a[0]), .A1(a[1]), .A1_N(~a[1]),
		.A2(a[2]), .A2_N(~a[2]), .A3(a[3]), .A3_N(~a[3]),
		.B0(b[0]), .B0_N(~b[0]), .B1(b[1]), .B1_N(~b[1]),
		.B2(b[2]), .B2_N(~b[2]), .B3(b[3]), .B3_N(~b[3]),
		.CI(ci), .CI_N(~ci),
		.IREF0(1'b0), .ITAIL0(1'b0), .IREF1(1'b0), .ITAIL1(1'b0),
		.S0(s[0]), .S0_N(s_n[0]), .S1(s[1]), .S1_N(s_n[1]),
		.S2(s[2]), .S2_N(s_n[2]), .S3(s[3]), .S3_N(s_n[3]),
		.CO(co), .CO_N(co_n),
		.TIE_HI(tie_hi), .TIE_LO(tie_lo)
	);

	integer checked = 0;
	integer failed = 0;
	integer n;
	reg [4:0] sum;

	initial begin
		for (n = 0; n < 512; n = n + 1) begin
			{ci, b, a} = n;
			#SETTLE;
			sum = a + b + ci;
			checked = checked + 1;
			if ({co, s} !== sum || {co_n, s_n} !== ~sum || tie_hi !== 1'b1 || tie_lo !== 1'b0) begin
				failed = failed + 1;
				$display("fail: A=%0d B=%0d CI=%0d gives S=%b S_N=%b CO=%b CO_N=%b TIE_HI=%b TIE_LO=%b, sum %0d",
					a, b, ci, s, s_n, co, co_n, tie_hi, tie_lo, sum);
			end
		end
		$display("adder_bench: %0d checked, %0d failed", checked, failed);
		$finish;
	end
endmodule

// Checks the block's 4-bit MCML accumulator over 64 clocked additions.
`timescale 1ns/1ps

module accumulator_bench;
	// A clock edge to the registers' outputs and the ripple back to their
	// inputs take under 6 ns on the specify delays.
	localparam PERIOD = 20;

	reg [3:0] a;
	reg ci, en, clk;
	wire [3:0] r, r_n;
	wire rc, rc_n, tie_hi, tie_lo;

	fothar_accumulator4 accumulator (
		.A0(a[0]), .A0_N(~a[0]), .A1(a[1]), .A1_N(~a[1]),
		.A2(a[2]), .A2_N(~a[2]), .A3(a[3]), .A3_N(~a[3]),
		.CI(ci), .CI_N(~ci), .EN(en), .EN_N(~en), .CLK(clk), .CLK_N(~clk),
		.IREF0(1'b0), .ITAIL0(1'b0), .IREF1(1'b0), .ITAIL1(1'b0),
		.R0(r[0]), .R0_N(r_n[0]), .R1(r[1]), .R1_N(r_n[1]),
		.R2(r[2]), .R2_N(r_n[2]), .R3(r[3]), .R3_N(r_n[3]),
		.RC(rc), .RC_N(rc_n),
		.TIE_HI(tie_hi), .TIE_LO(tie_lo)
	);

	integer checked = 0;
	integer failed = 0;
	integer n;
	integer seed = 5;
	reg [4:0] expected;
	reg [3:0] stored;

	// The registers start unknown, so the first addition runs with EN at 0.
	initial begin
		clk = 0;
		stored = 0;
		for (n = 0; n < 64; n = n + 1) begin
			a = $random(seed);
			ci = $random(seed);
			en = n % 16 != 0;
			#(PERIOD / 2) clk = 1;
			expected = (en ? stored : 4'd0) + a + ci;
			#(PERIOD / 2) clk = 0;
			stored = expected[3:0];
			checked = checked + 1;
			if ({rc, r} !== expected || {rc_n, r_n} !== ~expected || tie_hi !== 1'b1 || tie_lo !== 1'b0) begin
				failed = failed + 1;
				$display("fail: addition %0d, A=%0d CI=%0d EN=%0d gives R=%b R_N=%b RC=%b RC_N=%b, sum %0d",
					n, a, ci, en, r, r_n, rc, rc_n, expected);
			end
		end
		$display("accumulator_bench: %0d checked, %0d failed", checked, failed);
		$finish;
	end
endmodule

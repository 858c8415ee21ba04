// Checks that a flip-flop clocked through three fan-out cells stores on the rising clock only.
`timescale 1ns/1ps

module clock_fanout_bench;
	reg clk, d;
	wire [3:1] clock, clock_n;
	wire q, q_n;

	fothar_mcml_fanout2_1 stage1 (.A(clk), .A_N(~clk), .Y1(clock[1]), .Y1_N(clock_n[1]), .Y2(), .Y2_N(),
		.VBN(1'b0), .VBP(1'b0));
	fothar_mcml_fanout2_1 stage2 (.A(clock[1]), .A_N(clock_n[1]), .Y1(clock[2]), .Y1_N(clock_n[2]), .Y2(), .Y2_N(),
		.VBN(1'b0), .VBP(1'b0));
	fothar_mcml_fanout2_1 stage3 (.A(clock[2]), .A_N(clock_n[2]), .Y1(clock[3]), .Y1_N(clock_n[3]), .Y2(), .Y2_N(),
		.VBN(1'b0), .VBP(1'b0));
	fothar_mcml_dff_1 register (.D(d), .D_N(~d), .CLK(clock[3]), .CLK_N(clock_n[3]), .Q(q), .Q_N(q_n),
		.VBN(1'b0), .VBP(1'b0));

	integer checked = 0;
	integer failed = 0;
	integer n;
	reg stored;

	task check(input expected, input [8*8-1:0] edge_name);
		begin
			checked = checked + 1;
			if (q !== expected || q_n !== ~expected) begin
				failed = failed + 1;
				$display("fail: after the %0s clock %0d, Q=%b Q_N=%b, stored %b", edge_name, n, q, q_n, expected);
			end
		end
	endtask

	// D changes while the clock is high, so a store on the falling edge
	// shows as the new D on Q.
	initial begin
		clk = 0;
		d = 0;
		for (n = 0; n < 2; n = n + 1) begin
			#5 d = n % 2 == 0;
			stored = d;
			#5 clk = 1;
			#2 check(stored, "rising");
			d = ~d;
			#3 clk = 0;
			#2 check(stored, "falling");
		end
		$display("clock_fanout_bench: %0d checked, %0d failed", checked, failed);
		$finish;
	end
endmodule

`timescale 1ns/1ps
module bench;
	reg c2p = 1'b0;
	reg c2p_en = 1'b0;
	wire pad;

	`CELL under_test (.iovdd(), .iovss(), .vdd(), .vss(), .pad(pad), .c2p(c2p), .c2p_en(c2p_en));

	initial $timeformat(-12, 0, "", 1);
	always @(c2p) $display("event %t c2p %b", $realtime, c2p);
	always @(c2p_en) $display("event %t c2p_en %b", $realtime, c2p_en);
	always @(pad) $display("event %t pad %b", $realtime, pad);

	// Steps of 50 ns, longer than any delay at the first grid point. The pad takes every
	// change between 0, 1 and Z.
	initial begin
		#50 c2p_en = 1'b1;
		#50 c2p = 1'b1;
		#50 c2p_en = 1'b0;
		#50 c2p_en = 1'b1;
		#50 c2p = 1'b0;
		#50 c2p_en = 1'b0;
		#50 $finish;
	end
endmodule

`timescale 1ns/1ps
module bench;
	reg level = 1'b0;
	wire pad;
	wire p2c;

	assign pad = level;
	`CELL under_test (.iovdd(), .iovss(), .vdd(), .vss(), .pad(pad), .p2c(p2c));

	initial $timeformat(-12, 0, "", 1);
	always @(level) $display("event %t level %b", $realtime, level);
	always @(pad) $display("event %t pad %b", $realtime, pad);
	always @(p2c) $display("event %t p2c %b", $realtime, p2c);

	// Steps of 50 ns, longer than any delay at the first grid point
	initial begin
		#50 level = 1'b1;
		#50 level = 1'b0;
		#50 $finish;
	end
endmodule

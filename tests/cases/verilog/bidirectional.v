`timescale 1ns/1ps
module bench;
	reg c2p = 1'b0;
	reg c2p_en = 1'b0;
	reg drive = 1'b0;
	reg level = 1'b0;
	wire pad;
	wire p2c;

	assign pad = drive ? level : 1'bz;
	`CELL under_test (.iovdd(), .iovss(), .vdd(), .vss(), .pad(pad), .c2p(c2p), .c2p_en(c2p_en), .p2c(p2c));

	initial $timeformat(-12, 0, "", 1);
	always @(c2p) $display("event %t c2p %b", $realtime, c2p);
	always @(c2p_en) $display("event %t c2p_en %b", $realtime, c2p_en);
	always @(drive) $display("event %t drive %b", $realtime, drive);
	always @(level) $display("event %t level %b", $realtime, level);
	always @(pad) $display("event %t pad %b", $realtime, pad);
	always @(p2c) $display("event %t p2c %b", $realtime, p2c);

	// Steps of 50 ns, longer than any delay at the first grid point. The cell takes the
	// pad through every change between 0, 1 and Z, and then the bench drives it.
	initial begin
		#50 c2p_en = 1'b1;
		#50 c2p = 1'b1;
		#50 c2p_en = 1'b0;
		#50 c2p_en = 1'b1;
		#50 c2p = 1'b0;
		#50 c2p_en = 1'b0;
		#50 drive = 1'b1;
		#50 level = 1'b1;
		#50 level = 1'b0;
		#50 $finish;
	end
endmodule

`timescale 1ns/1fs
module testbench;
	reg out4ma_c2p = 1'b0;
	reg out16ma_c2p = 1'b0;
	reg out30ma_c2p = 1'b0;
	reg triout16ma_c2p = 1'b0;
	reg triout16ma_c2p_en = 1'b0;
	reg inout30ma_c2p = 1'b0;
	reg inout30ma_c2p_en = 1'b1;
	reg in_pad_drive = 1'b0;
	reg inout30ma_pad_drive = 1'bz;
	wire in_pad, in_p2c, out4ma_pad, out16ma_pad, out30ma_pad, triout16ma_pad, inout30ma_pad, inout30ma_p2c;
	reg [8*1024-1:0] sdf_file;

	// The two pads that the design reads are driven from outside.
	assign in_pad = in_pad_drive;
	assign inout30ma_pad = inout30ma_pad_drive;

	top dut (.in_pad(in_pad), .in_p2c(in_p2c), .out4ma_c2p(out4ma_c2p), .out4ma_pad(out4ma_pad),
		.out16ma_c2p(out16ma_c2p), .out16ma_pad(out16ma_pad), .out30ma_c2p(out30ma_c2p),
		.out30ma_pad(out30ma_pad), .triout16ma_c2p(triout16ma_c2p), .triout16ma_c2p_en(triout16ma_c2p_en),
		.triout16ma_pad(triout16ma_pad), .inout30ma_c2p(inout30ma_c2p), .inout30ma_c2p_en(inout30ma_c2p_en),
		.inout30ma_pad(inout30ma_pad), .inout30ma_p2c(inout30ma_p2c));

	// Annotation
	initial if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

	// Events in fs
	initial $timeformat(-15, 0, "", 1);
	always @(in_pad_drive) $display("drive %t in_pad %b", $realtime, in_pad_drive);
	always @(inout30ma_pad_drive) $display("drive %t inout30ma_pad %b", $realtime, inout30ma_pad_drive);
	always @(in_pad) $display("event %t in_pad %b", $realtime, in_pad);
	always @(in_p2c) $display("event %t in_p2c %b", $realtime, in_p2c);
	always @(out4ma_c2p) $display("event %t out4ma_c2p %b", $realtime, out4ma_c2p);
	always @(out4ma_pad) $display("event %t out4ma_pad %b", $realtime, out4ma_pad);
	always @(out16ma_c2p) $display("event %t out16ma_c2p %b", $realtime, out16ma_c2p);
	always @(out16ma_pad) $display("event %t out16ma_pad %b", $realtime, out16ma_pad);
	always @(out30ma_c2p) $display("event %t out30ma_c2p %b", $realtime, out30ma_c2p);
	always @(out30ma_pad) $display("event %t out30ma_pad %b", $realtime, out30ma_pad);
	always @(triout16ma_c2p) $display("event %t triout16ma_c2p %b", $realtime, triout16ma_c2p);
	always @(triout16ma_c2p_en) $display("event %t triout16ma_c2p_en %b", $realtime, triout16ma_c2p_en);
	always @(triout16ma_pad) $display("event %t triout16ma_pad %b", $realtime, triout16ma_pad);
	always @(inout30ma_c2p) $display("event %t inout30ma_c2p %b", $realtime, inout30ma_c2p);
	always @(inout30ma_pad) $display("event %t inout30ma_pad %b", $realtime, inout30ma_pad);
	always @(inout30ma_p2c) $display("event %t inout30ma_p2c %b", $realtime, inout30ma_p2c);

	// Steps of 50 ns, ten times the longest delay of any corner. The three-state output goes
	// through enable and disable with c2p at each level. sg13g2_IOPadInOut30mA has no c2p_en
	// arc, so it drives its pad until the testbench takes the net over at the same level,
	// and then the pad is driven from outside.
	initial begin
		#50 in_pad_drive = 1'b1;
		out4ma_c2p = 1'b1;
		out16ma_c2p = 1'b1;
		out30ma_c2p = 1'b1;
		#50 in_pad_drive = 1'b0;
		out4ma_c2p = 1'b0;
		out16ma_c2p = 1'b0;
		out30ma_c2p = 1'b0;
		#50 triout16ma_c2p_en = 1'b1;
		#50 triout16ma_c2p = 1'b1;
		inout30ma_c2p = 1'b1;
		#50 triout16ma_c2p_en = 1'b0;
		#50 triout16ma_c2p_en = 1'b1;
		#50 triout16ma_c2p = 1'b0;
		inout30ma_c2p = 1'b0;
		#50 triout16ma_c2p_en = 1'b0;
		#50 inout30ma_c2p_en = 1'b0;
		inout30ma_pad_drive = 1'b0;
		#50 inout30ma_pad_drive = 1'b1;
		#50 inout30ma_pad_drive = 1'b0;
		#50 $display("end %t", $realtime);
		$finish(0);
	end
endmodule

module top (in_pad, in_p2c, out4ma_c2p, out4ma_pad, out16ma_c2p, out16ma_pad, out30ma_c2p, out30ma_pad,
            triout16ma_c2p, triout16ma_c2p_en, triout16ma_pad, inout30ma_c2p, inout30ma_c2p_en, inout30ma_pad,
            inout30ma_p2c);
  inout in_pad;
  output in_p2c;
  input out4ma_c2p;
  inout out4ma_pad;
  input out16ma_c2p;
  inout out16ma_pad;
  input out30ma_c2p;
  inout out30ma_pad;
  input triout16ma_c2p;
  input triout16ma_c2p_en;
  inout triout16ma_pad;
  input inout30ma_c2p;
  input inout30ma_c2p_en;
  inout inout30ma_pad;
  output inout30ma_p2c;

  sg13g2_IOPadIn in (.pad(in_pad), .p2c(in_p2c));
  sg13g2_IOPadOut4mA out4ma (.c2p(out4ma_c2p), .pad(out4ma_pad));
  sg13g2_IOPadOut16mA out16ma (.c2p(out16ma_c2p), .pad(out16ma_pad));
  sg13g2_IOPadOut30mA out30ma (.c2p(out30ma_c2p), .pad(out30ma_pad));
  sg13g2_IOPadTriOut16mA triout16ma (.c2p(triout16ma_c2p), .c2p_en(triout16ma_c2p_en), .pad(triout16ma_pad));
  sg13g2_IOPadInOut30mA inout30ma (.c2p(inout30ma_c2p), .c2p_en(inout30ma_c2p_en), .pad(inout30ma_pad),
    .p2c(inout30ma_p2c));
endmodule

module out16ma_in (c2p, p2c);
  input c2p;
  output p2c;
  wire board;

  sg13g2_IOPadOut16mA driver (.c2p(c2p), .pad(board));
  sg13g2_IOPadIn receiver (.pad(board), .p2c(p2c));
endmodule

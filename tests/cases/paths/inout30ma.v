module inout30ma (c2p, p2c);
  input c2p;
  output p2c;
  wire board;

  sg13g2_IOPadInOut30mA io (.c2p(c2p), .c2p_en(1'b1), .pad(board), .p2c(p2c));
endmodule

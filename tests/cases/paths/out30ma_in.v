module out30ma_in (a, y);
  input a;
  output y;
  wire c2p;
  wire board;
  wire p2c;

  sg13g2_buf_4 buffer (.A(a), .X(c2p));
  sg13g2_IOPadOut30mA driver (.c2p(c2p), .pad(board));
  sg13g2_IOPadIn receiver (.pad(board), .p2c(p2c));
  sg13g2_inv_1 inverter (.A(p2c), .Y(y));
endmodule

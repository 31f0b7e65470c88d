module triout16ma_in (a, en, y);
  input a;
  input en;
  output y;
  wire c2p;
  wire board;
  wire p2c;

  sg13g2_buf_4 buffer (.A(a), .X(c2p));
  sg13g2_IOPadTriOut16mA driver (.c2p(c2p), .c2p_en(en), .pad(board));
  sg13g2_IOPadIn receiver (.pad(board), .p2c(p2c));
  sg13g2_inv_1 inverter (.A(p2c), .Y(y));
endmodule

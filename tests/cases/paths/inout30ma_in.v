module inout30ma_in (a, en, y);
  input a;
  input en;
  output y;
  wire c2p;
  wire board;
  wire driver_p2c;
  wire p2c;

  sg13g2_buf_4 buffer (.A(a), .X(c2p));
  sg13g2_IOPadInOut30mA driver (.c2p(c2p), .c2p_en(en), .pad(board), .p2c(driver_p2c));
  sg13g2_IOPadIn receiver (.pad(board), .p2c(p2c));
  sg13g2_inv_1 inverter (.A(p2c), .Y(y));
endmodule

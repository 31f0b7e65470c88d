inout out4ma_pad;
input out4ma_c2p;
sg13g2_IOPadOut4mA out4ma (.pad(out4ma_pad), .c2p(out4ma_c2p));

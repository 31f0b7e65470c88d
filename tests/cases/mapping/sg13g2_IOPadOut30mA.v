inout out30ma_pad;
input out30ma_c2p;
sg13g2_IOPadOut30mA out30ma (.pad(out30ma_pad), .c2p(out30ma_c2p));

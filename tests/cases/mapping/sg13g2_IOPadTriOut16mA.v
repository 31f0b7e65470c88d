inout triout16ma_pad;
input triout16ma_c2p;
input triout16ma_c2p_en;
sg13g2_IOPadTriOut16mA triout16ma (.pad(triout16ma_pad), .c2p(triout16ma_c2p), .c2p_en(triout16ma_c2p_en));

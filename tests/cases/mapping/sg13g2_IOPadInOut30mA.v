inout inout30ma_pad;
input inout30ma_c2p;
input inout30ma_c2p_en;
output inout30ma_p2c;
sg13g2_IOPadInOut30mA inout30ma (.pad(inout30ma_pad), .c2p(inout30ma_c2p), .c2p_en(inout30ma_c2p_en), .p2c(inout30ma_p2c));

inout out16ma_pad;
input out16ma_c2p;
sg13g2_IOPadOut16mA out16ma (.pad(out16ma_pad), .c2p(out16ma_c2p));

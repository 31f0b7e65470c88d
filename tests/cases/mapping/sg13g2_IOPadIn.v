inout in_pad;
output in_p2c;
sg13g2_IOPadIn in (.pad(in_pad), .p2c(in_p2c));

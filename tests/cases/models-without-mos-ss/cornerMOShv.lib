* High-voltage MOS corners, complete.

.LIB mos_tt
.ENDL mos_tt

.LIB mos_ss
.ENDL mos_ss

.LIB mos_ff
.ENDL mos_ff

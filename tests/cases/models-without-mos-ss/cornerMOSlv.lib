* Low-voltage MOS corners with the slow section left out.

.LIB mos_tt
.ENDL mos_tt

.LIB mos_ff
.ENDL mos_ff

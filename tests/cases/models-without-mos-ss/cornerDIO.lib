* Diode corners, complete.

.LIB dio_tt
.ENDL dio_tt

.LIB dio_ss
.ENDL dio_ss

.LIB dio_ff
.ENDL dio_ff

* Resistor corners, complete.

.LIB res_typ
.ENDL res_typ

.LIB res_wcs
.ENDL res_wcs

.LIB res_bcs
.ENDL res_bcs

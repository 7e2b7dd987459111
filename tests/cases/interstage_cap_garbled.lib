* cap corners with a garbled cap_carea in cap_wcs
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15x
.param cap_cpara  = 1.1
.ENDL cap_wcs

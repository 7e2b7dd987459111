* cap corners with cap_carea of zero in cap_wcs, the first value past the lower limit
.LIB cap_wcs
.param cap_carea = 0*1.5E-15
.ENDL cap_wcs

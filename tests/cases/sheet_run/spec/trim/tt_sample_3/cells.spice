* The cells of bench trim
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

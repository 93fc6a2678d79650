* The cells of bench thd
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

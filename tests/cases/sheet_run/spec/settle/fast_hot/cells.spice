* The cells of bench settle
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

* The cells of bench boost
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

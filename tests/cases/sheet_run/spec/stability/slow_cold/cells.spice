* The cells of bench stability
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

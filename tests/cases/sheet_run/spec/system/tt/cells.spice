* The cells of bench system
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

* The cells of bench startup
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

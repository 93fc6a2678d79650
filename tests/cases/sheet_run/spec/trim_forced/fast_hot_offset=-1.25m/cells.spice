* The cells of bench trim_forced
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

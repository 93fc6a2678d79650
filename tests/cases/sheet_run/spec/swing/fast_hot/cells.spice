* The cells of bench gain
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

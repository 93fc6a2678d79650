* The cells of bench model
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

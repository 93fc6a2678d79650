* The cells of bench boostup
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

* The cells of bench iq
* ota, extracted by Magic
.subckt ota INP INN AOUT
.ends

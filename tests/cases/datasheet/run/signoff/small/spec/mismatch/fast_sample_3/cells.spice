* The cells of bench mismatch
* amp, extracted by Magic
.subckt amp inp inn outp outn vdd vss
.ends

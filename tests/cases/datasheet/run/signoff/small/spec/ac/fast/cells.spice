* The cells of bench ac
* amp, extracted by Magic
.subckt amp inp inn outp outn vdd vss
.ends

* pad
.subckt pad pad core vdd vss
.ends

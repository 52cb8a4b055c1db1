* amp, extracted by Magic
.subckt amp inp inn outp outn vdd vss
C0 inp vss 1f
.ends

.subckt rx_pad pad core vdd vss
* PAD
xpad pad bondpad size=80u
xcpad pad vss cap_cmim w=11.55u l=11.55u   ; pad capacitance 200 fF, the bondpad model has none

* ESD
xesdp vdd pad vss diodevdd_2kv
xesdn vdd pad vss diodevss_2kv

* PAD TO CORE
xrcore pad core vss rsil w=10u l=1u   ; about 1.6 ohm, pad-to-core metal run
.ends rx_pad

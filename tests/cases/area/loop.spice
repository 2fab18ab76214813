.subckt first a vss
x1 a vss second
.ends
.subckt second a vss
x1 a vss first
.ends

* capacitors only
.subckt GARBLED A Y VDD VSS
Cw0 A Y 1f
Cw1 Y VSS 1f
.ends GARBLED

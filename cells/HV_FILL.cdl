* HV_FILL: one-site filler that closes the rings and wells of a row
.SUBCKT HV_FILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

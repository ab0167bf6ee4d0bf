* HV_TAP: substrate and well tie, no devices
.SUBCKT HV_TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* HV_INV_X1 rising and falling input edges on a fixed 1 ps step
@HEADER@
.include @NETLIST@
vdd vdd 0 @VDD@
va a 0 pwl(0 0 @RISE_START@ 0 @RISE_END@ @VDD@ @FALL_START@ @VDD@ @FALL_END@ 0)
x1 a y vdd 0 HV_INV_X1
cload y 0 @LOAD@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 1p
wrdata @WAVES@ v(a) v(y) i(vdd)
let samples = length(time)
@ECHO@
quit
.endc
.end

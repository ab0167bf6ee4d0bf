* HV_INV_X1 input capacitance from small-signal AC over the DC bias of A
@HEADER@
.include @NETLIST@
vdd vdd 0 @VDD@
va a 0 dc 0 ac @AC_VOLTS@
x1 a y vdd 0 HV_INV_X1
cload y 0 @LOAD@
.control
set num_threads=1
let points = @POINTS@
let step = 0
while step < points
  let bias = @VDD@ * step / (points - 1)
  alter va dc = $&bias
  op
  let level = v(y)
  echo "bias$&step $&bias" >> results.txt
  echo "level$&step $&level" >> results.txt
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let current = imag(i(va))
  echo "current$&step $&current" >> results.txt
  let step = step + 1
end
quit
.endc
.end

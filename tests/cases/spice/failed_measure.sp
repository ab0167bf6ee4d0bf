* Deck whose measure never triggers
vsource a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
tran 10p 2n
meas tran crossing when v(a)=5 rise=1
echo "crossing $&crossing" >> results.txt
quit
.endc
.end

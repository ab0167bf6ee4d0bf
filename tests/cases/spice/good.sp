* Divider whose middle node is at half the supply
vsource a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
let middle = v(b)
let current = -i(vsource)
echo "middle $&middle" >> results.txt
echo "current $&current" >> results.txt
quit
.endc
.end

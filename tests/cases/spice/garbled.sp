* Deck whose result line cannot be read
vsource a 0 1
r1 a 0 1k
.control
op
echo "current twelve amps" >> results.txt
quit
.endc
.end

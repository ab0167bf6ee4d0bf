* Two sources in parallel that disagree, so the operating point never converges
vone a 0 1
vtwo a 0 2
r1 a 0 1k
.control
op
let current = -i(vone)
echo "current $&current" >> results.txt
quit
.endc
.end

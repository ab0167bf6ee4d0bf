* Deck whose model file does not exist
.lib /nonexistent/nokit/cornerMOShv.lib mos_tt
vsource a 0 1
X0 a a 0 0 sg13_hv_nmos w=1u l=0.45u
.control
op
let current = -i(vsource)
echo "current $&current" >> results.txt
quit
.endc
.end

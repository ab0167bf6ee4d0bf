* off current of a lone sg13_hv nmos and pmos at Vgs = 0 and |Vds| = VDD
@HEADER@
vdrain drain 0 @VDD@
vsource source 0 @VDD@
xn drain 0 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
xp 0 source source source sg13_hv_pmos w=2u l=0.4u ad=0.73p pd=4.73u as=0.73p ps=4.73u pre_layout=0
.control
set num_threads=1
op
let nmos_off = -i(vdrain)
let pmos_off = -i(vsource)
@ECHO@
quit
.endc
.end

* Rail current of the cells with no logic (HV_TAP, HV_FILL)
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
xtap vdd_tap 0 HV_TAP
xfill vdd_fill 0 HV_FILL
.control
op
let tap_rail_pa = -i(vtap) * 1e12
let fill_rail_pa = -i(vfill) * 1e12
echo "tap_rail_pa = $&tap_rail_pa"
echo "fill_rail_pa = $&fill_rail_pa"
.endc
.end

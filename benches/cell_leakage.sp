dice_cell hold leakage
.param vsup={vdd}
Vdda VDDA 0 {vsup}
Vbl BL 0 {vsup}
Vblb BLB 0 {vsup}
Vwl WL 0 0
Xcell BL BLB WL VDDA 0 dice_cell
.ic v(xcell.x0)={vsup} v(xcell.x1)=0 v(xcell.x2)={vsup} v(xcell.x3)=0
.tran 0.1n 20n uic
.control
run
meas tran iavg avg i(Vdda) from=10n to=20n
meas tran iblb avg i(Vblb) from=10n to=20n
let cell_na = -(iavg+iblb)*1e9
let vdda_na = -iavg*1e9
print cell_na vdda_na
.endc
.end

dice_cell hold leakage
Vdda VDDA 0 {vdd}
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}
Vwl WL 0 0
Xcell BL BLB WL VDDA 0 dice_cell
.ic v(xcell.x0)={vdd} v(xcell.x1)=0 v(xcell.x2)={vdd} v(xcell.x3)=0

* A failed operating point would leave the cell undecided, so the state comes from .ic.
.tran 0.1n 20n uic
.meas tran vdda_current avg i(Vdda) from=10n to=20n
.meas tran bl_current avg i(Vbl) from=10n to=20n
.meas tran blb_current avg i(Vblb) from=10n to=20n
.meas tran vdda_na param='-vdda_current*1e9'
.meas tran cell_na param='-(vdda_current + bl_current + blb_current)*1e9'
.end

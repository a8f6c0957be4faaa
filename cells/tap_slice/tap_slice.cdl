* tap_slice: well tap, one site. No devices. Described as the kit's tapvpwrvgnd_1: the n-tap ties
* the n-well to VPWR and the p-tap ties the p-well to VGND inside the cell (tap_slice_lay.tcl), so
* the wells (VPB, VNB) are not pins.
.SUBCKT tap_slice VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS tap_slice

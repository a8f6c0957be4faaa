* fill_slice: filler (spacer), one site. No devices; rails and wells only.
.SUBCKT fill_slice VGND VNB VPB VPWR
.ENDS fill_slice

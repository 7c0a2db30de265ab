+ A VGND VNB VPB VPWR Y
.subckt drive_kit_inv A VGND VNB VPB VPWR Y
.ends

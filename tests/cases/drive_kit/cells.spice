* Small cells, one per case

.subckt drive_kit_inv A VGND VNB VPB
+ VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
M1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L = 0.15 W = 1
.ends

.subckt drive_kit_resistor A B
XR0 A B sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt drive_kit_multiplier A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2
.ends

.subckt drive_kit_garbled_width A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000x l=150000u
.ends

.subckt drive_kit_no_length A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
.ends

.subckt drive_kit_include A VGND VNB Y
.include "other.spice"
.ends

.subckt drive_kit_capacitor A VGND
C0 A VGND 1f
.ends

.subckt drive_kit_unended A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

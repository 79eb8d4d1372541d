* An inverter, a two-input NAND with two fingers on its A PMOS, and an output held high by a resistor
.subckt restoring_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt restoring_nand2 A B VGND VNB VPB VPWR Y
XPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt restoring_pullup A VGND VNB VPB VPWR Y
Rpull Y VPWR 20k
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Two outputs: Y an RC node held high, Z a stiff copy of Y
.subckt two_outputs A VGND VNB VPB VPWR Y Z
.param rnode=4e3 cnode=25e-15
Rnode Y VPWR {rnode}
Cnode Y VGND {cnode}
Ecopy Z VGND Y VGND 1
.ends

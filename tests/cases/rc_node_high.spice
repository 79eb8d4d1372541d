* RC node held high: rnode to VPWR, cnode to VGND (Eq. 3, Fig. 4)
.subckt rc_node_high A VGND VNB VPB VPWR Y
.param rnode=4e3 cnode=25e-15
Rnode Y VPWR {rnode}
Cnode Y VGND {cnode}
.ends

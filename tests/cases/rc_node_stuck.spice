* RC node held high with rc of 10 us, so a glitch never returns within the longest window
.subckt rc_node_stuck A VGND VNB VPB VPWR Y
.param rnode=1e9 cnode=10e-15
Rnode Y VPWR {rnode}
Cnode Y VGND {cnode}
.ends

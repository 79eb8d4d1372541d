* RC node held high with rc of 400 ps, so a large glitch outlasts the first window
.subckt rc_node_slow A VGND VNB VPB VPWR Y
.param rnode=40e3 cnode=10e-15
Rnode Y VPWR {rnode}
Cnode Y VGND {cnode}
.ends

* Node held high by rnode with cnode, and a drain diode to VNB of knee u below ground and slope resistance rdiode (Figs. 5 and 6)
.subckt rc_diode_high A VGND VNB VPB VPWR Y
.param rnode=3e3 cnode=12e-15 u=0.7 rdiode=80
Rnode Y VPWR {rnode}
Cnode Y VGND {cnode}
Bdiode VNB Y I = max(V(VNB) - V(Y) - {u}, 0) / {rdiode}
.ends

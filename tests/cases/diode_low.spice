* Node held low by rnode with cnode, and a drain diode to VPB of knee u and slope resistance rdiode (Fig. 5)
.subckt diode_low A VGND VNB VPB VPWR Y
.param rnode=20e3 cnode=8e-15 u=0.6 rdiode=50
Rnode Y VGND {rnode}
Cnode Y VGND {cnode}
Bdiode Y VPB I = max(V(Y) - V(VPB) - {u}, 0) / {rdiode}
.ends

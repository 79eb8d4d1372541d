* RC stage: rstage from A to Y, the deck's load on Y as its capacitor
.subckt rc_stage A VGND VNB VPB VPWR Y
.param rstage=10e3
Rstage A Y {rstage}
.ends

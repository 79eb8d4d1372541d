* Input pin A loaded by cpin; Y held high by rnode so the bench has an output
.subckt pin_cap A VGND VNB VPB VPWR Y
.param cpin=20e-15 rnode=10e3
Cpin A VGND {cpin}
Rnode Y VPWR {rnode}
.ends

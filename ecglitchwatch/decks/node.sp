* ecglitchwatch node model: $title
.options method=trap reltol=1e-4 abstol=1e-15 vntol=1e-7

* held rail, node resistance and capacitance (Eq. 3, Fig. 4)
Vrail rail 0 $rail
Rnode n rail $r_ohm
Cnode n 0 $c_f

* strike, Eq. 1 with unit Ipeak after td, pulling the node away from its rail
Vshape shape 0 EXP(0 1 ${td}p ${tau_beta}p ${td}p ${tau_alpha}p)
$strike

* drain diode past the far rail by u, the piecewise line of Fig. 5 (Eq. 12, Fig. 6)
$diode

.save v(n)
.end

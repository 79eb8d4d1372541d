* ecglitchwatch strike testbench: $cell at $corner
.include $header
$netlists
.options $options

* supplies and bodies
$supplies

* inputs, each held by a DC source
$inputs

Xdut $ports $cell

* per output: load, strike sources and the forcing branch for DC sweeps
$outputs

* strike shape, Eq. 1 with unit Ipeak after td: EXP(0 1 td tau_beta td tau_alpha)
Vshape shape 0 EXP(0 1 ${td}p ${tau_beta}p ${td}p ${tau_alpha}p)

.save $saves
.end

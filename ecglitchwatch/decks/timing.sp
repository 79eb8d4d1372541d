* ecglitchwatch timing testbench: $cell at $corner
.include $header
.include $netlist
.options $options

* supplies and bodies
$supplies

* inputs: each a PWL source, altered per run to a straight ramp or a side state
$inputs

Xdut $ports $cell

* the table's load on every output, altered per run
$loads

.save $saves
.end

* ecglitchwatch chain testbench: $input to $output at $corner
.include $header
$netlists
.options $options

* supplies and bodies
$supplies

* the path's input, altered per run to a straight ramp
Vin $input 0 DC 0 PWL(0 0 1n 0)

* the chain
$instances

* one lumped capacitor to ground per net
$capacitors

.save $saves
.end

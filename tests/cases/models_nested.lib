* Second model library of our own, reached through models_upper.lib

.LIB spare
.param spare_factor=2
.ENDL spare

  .LIB devices
  .model nshort nmos level=1
  + vto=0.45 kp=120e-6
.MODEL pshort pmos level=1 vto=-0.45 kp=40e-6
  .ENDL devices

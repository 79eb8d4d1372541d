* Model library of our own: upper-case section cards, indented cards, a nested .LIB and an .include

.LIB slow
.param corner_factor=0.9
.ENDL slow

.LIB typical
  .PARAM corner_factor=1
    .param mismatch_factor=0

  * shared devices
  .LIB "models_nested.lib" devices
	.INCLUDE 'models_included.spice'
  .param process_factor=1
.ENDL typical

.lib fast
.param corner_factor=1.1
.endl fast

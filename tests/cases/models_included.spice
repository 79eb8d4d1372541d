* Included whole by models_upper.lib
.param included_factor=1

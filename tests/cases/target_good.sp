* target
.param vref_target = 0.7671

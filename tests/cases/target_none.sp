* target
.param other = 0.7671

* one
.param one_r=1k

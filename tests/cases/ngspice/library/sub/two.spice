* two
.param two_r=2k

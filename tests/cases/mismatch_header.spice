* Mismatch test header: no subcircuit (it stays an include)
.param rscale=1.0 cscale=1.0

* the benches place the two-stage variant, cauquad
.param stages=2

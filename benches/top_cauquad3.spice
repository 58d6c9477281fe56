* the benches place the three-stage variant, cauquad3
.param stages=3

.subckt cm_uneven ref out g s b
XM1 b b b b sg13_hv_nmos w=2u l=1u ng=1
XM2 out g s b sg13_hv_nmos w=2u l=1u ng=1
XM3 ref g s b sg13_hv_nmos w=2.5u l=1u ng=1
XM4 b b b b sg13_hv_nmos w=2u l=1u ng=1
.ends cm_uneven

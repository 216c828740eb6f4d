.subckt cc_uneven da db ga gb sa sb b
XM1 b b b b sg13_hv_nmos w=2u l=0.5u ng=1
XM2 da ga sa b sg13_hv_nmos w=2u l=0.5u ng=1
XM3 db gb sb b sg13_hv_nmos w=2u l=0.5u ng=1
XM4 db gb sb b sg13_hv_nmos w=2u l=0.5u ng=1
XM5 b b b b sg13_hv_nmos w=2u l=0.5u ng=1
.ends cc_uneven

* an rhigh wrapper whose instance leaves mismatch off
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 b=0
+weff=w-0.04e-6
+rzspec=80e-6
NR1 1 bn 2 dt rmod_rhigh L=l W=weff
+sw_mman=0
+nsmm_rsh='gauss(1, 1, 1)'
+nsmm_w='gauss(1, 1, 1)'
+nsmm_l='gauss(1, 1, 1)'
.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+xw=-0.04
+smm_rsh=5
+smm_w=0.01
+smm_l=0.01
.ends rhigh

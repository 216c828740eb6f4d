* an rppd wrapper whose sheet sigma is no number
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
+sw_mman=1
+nsmm_rsh='gauss(1, 1, 1)'
+nsmm_w='gauss(1, 1, 1)'
+nsmm_l='gauss(1, 1, 1)'
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+smm_rsh=one.five
+smm_w=0.01
+smm_l=0.01
.ends rppd

.subckt rs_broken t0 t1 t2 t3 t4 b
XR1 b b b rppd w=1u l=8u b=0
XR2 t0 t1 b rppd w=1u l=8u b=0
XR3 t1 t2 b rppd w=1u l=8u b=0
XR4 t3 t4 b rppd w=1u l=8u b=0
XR5 b b b rppd w=1u l=8u b=0
.ends rs_broken

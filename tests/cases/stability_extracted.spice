* loop-break cases: the follower as Magic writes it, drain and source swapped, continued on a second line
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
X3 vss xp vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=4.5u pre_layout=0
X7 gn xn vdd vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X9 gp xp vdd vss sg13_hv_nmos ad=2.04p pd=12.68u
+ as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X11 xp pb vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X12 ep gp vss vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
Cw1 gp xp 7.6e-15
.ends

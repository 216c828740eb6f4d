* device groups of the thd_groups study: one device or more of each group, as Magic writes them, and parasitics
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
X0 dp inp sp vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X1 sn inn dn vss sg13_hv_nmos w=8u l=0.5u pre_layout=0
X2 gn xn vdd vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X3 ep__1 gp__label23xt1 vss vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X4 en vk sn vss sg13_hv_nmos w=10u
+ l=0.5u pre_layout=0
X5 xp vc dp vss sg13_hv_nmos w=10u l=0.5u pre_layout=0
X6 vss gn on vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X7 outn vk op vss sg13_hv_nmos w=10u l=0.5u pre_layout=0
X8 vdd outp vss rhigh l=7.73u w=2u b=0
X9 xp pb vdd vdd sg13_hv_pmos w=2u l=2u pre_layout=0
X10 gp ibias vss vss sg13_hv_nmos w=1u l=4u pre_layout=0
X11 vc vc vk vss sg13_hv_nmos w=1.5u l=0.5u pre_layout=0
X12 net_8_235_n125_59 net_8_235_n140_51 vss rhigh l=6.38u w=2u b=0
X13 net_8_235_n140_51 k1 sp vss sg13_hv_nmos w=0.84u l=0.45u pre_layout=0
X14 net_8_235_n140_51 z1 vss vss sg13_hv_nmos w=0.3u l=0.45u pre_layout=0
X15 k1 xp k1 vss sg13_hv_nmos w=4.5u l=1u pre_layout=0
X16 vss xn vss vss sg13_hv_nmos w=4.5u l=1u pre_layout=0
X17 xp pd vss vss sg13_hv_nmos w=4.5u l=1u pre_layout=0
X18 vss vss vss vss sg13_hv_nmos w=6u l=0.5u mm_ok=1 pre_layout=0
X19 vss vss vss rhigh l=7.73u w=2u b=0
C0 xp vss 44f
R0 gp gp__2 2.5
.ends

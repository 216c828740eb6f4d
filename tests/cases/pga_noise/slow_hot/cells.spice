* pga noise case: fingers of every group under extracted names, with pieces of a wire-resistance extraction
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
X1 dp inp sp vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X2 sn inn dn vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X3 ep gp vss vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X4 vss gn en vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X5 op__1 gp__2 vss vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X6 xp pb vdd vdd sg13_hv_pmos w=2u l=2u pre_layout=0
X7 vdd pb xn vdd sg13_hv_pmos w=2u l=2u pre_layout=0
X8 xp vc dp vss sg13_hv_nmos w=10u l=0.5u pre_layout=0
X9 sn vk en vss sg13_hv_nmos w=10u l=0.5u pre_layout=0
X10 outn vk op vss sg13_hv_nmos
+ w=10u l=0.5u pre_layout=0
X11 vdd xp gp vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
X12 gn ibias vss vss sg13_hv_nmos w=1u l=4u pre_layout=0
X13 sp vdd net_2_1 vss sg13_hv_nmos w=0.84u l=0.45u pre_layout=0
X14 net_2_2 vdd sn vss sg13_hv_nmos w=0.84u l=0.45u pre_layout=0
X15 net_2_1 net_2_2 vss rhigh l=6.38u w=2u b=0
X16 vdd outp vss rhigh l=7.73u w=2u b=0
X17 vss vss vss rhigh l=7.73u w=2u b=0
X18 vss pd sp vss sg13_hv_nmos w=0.3u l=0.45u pre_layout=0
X19 k1 xp k1 vss sg13_hv_nmos w=4.5u l=1u pre_layout=0
X20 net_3_1 net_3_2 vss rhigh l=6.38u w=2u b=0
C1 xp vss 1.5f
Rfloat0 net_3_1 0 1e15
.ends

* loop-break cases: wire resistance splits xp, gp and vdd into pieces
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
X154 vdd__label0xt53 xp__label3xt18 gp__label23xt1 vss__label5xt115 sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X149 gn__2 xn__4 vdd__7 vss sg13_hv_nmos w=6u l=0.5u pre_layout=0
R1 xp xp__label3xt18 12.5
R2 gp gp__label23xt1 8.1
.ends

* loop-break cases: the follower's gate is on another net, and a follower sits in another cell
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
XMFP vdd xq gp vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
XMFN vdd xn gn vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
RX xp gp 1k
.ends
.subckt other vdd xp gp vss
XMF vdd xp gp vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
.ends

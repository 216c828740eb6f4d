* loop-break cases: a follower of two fingers, each its own device as in an extraction
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
XMFP vdd xp gp vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
XMFP2 gp xp vdd vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
XMFN vdd xn gn vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
.ends

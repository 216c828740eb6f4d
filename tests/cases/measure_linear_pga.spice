* linear block with the pga ports, for the distortion floor of the thd bench
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
Ep xp cm inp inn 0.5
En xn cm inn inp 0.5
Vcm cm vss 1.65
Rp xp outp 1k
Rn xn outn 1k
Rbias ibias vss 10k
.ends pga

* wiring capacitance cases: 1 fF and 2.5 fF from outp to vss, 0.5 fF from outp to outn, 0.2 pF outside the cell
.subckt other outp vss
C1 outp vss 0.2p
.ends
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
Cw0 outp vss 1e-15
Cw1 vss outp 2.5f
Cw2 outn outp 0.5f
Cw3 outn vss 3f
X0 outp vk op vss sg13_hv_nmos w=10u l=0.5u
.ends

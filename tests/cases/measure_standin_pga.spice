* stand-in for the pga subcircuit, for the bench tests until the schematic netlist exists; not the design
.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias
XMref ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1
XMoff ibias pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMinvp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMsa sa pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMsb sb pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMta sa ibias vss vss sg13_hv_nmos w=16u l=2u ng=4
XMtb sb ibias vss vss sg13_hv_nmos w=16u l=2u ng=4
XM1a outn inp sa vss sg13_hv_nmos w=10u l=1u ng=4
XM1b outp inn sb vss sg13_hv_nmos w=10u l=1u ng=4
XRLa vdd outn vss rhigh w=1u l=6u b=0
XRLb vdd outp vss rhigh w=1u l=6u b=0
XR0 sa m0 vss rhigh w=1u l=10u b=0
XS0 m0 vdd sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR1 sa m1 vss rhigh w=1u l=10u b=0
XS1 m1 g0 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR2a sa m2a vss rhigh w=1u l=10u b=0
XS2a m2a g1 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR2b sa m2b vss rhigh w=1u l=10u b=0
XS2b m2b g1 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR3a sa m3a vss rhigh w=1u l=10u b=0
XS3a m3a g2 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR3b sa m3b vss rhigh w=1u l=10u b=0
XS3b m3b g2 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR3c sa m3c vss rhigh w=1u l=10u b=0
XS3c m3c g2 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
XR3d sa m3d vss rhigh w=1u l=10u b=0
XS3d m3d g2 sb vss sg13_hv_nmos w=10u l=0.45u ng=2
.ends pga

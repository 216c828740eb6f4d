v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sizes written by blocks/pga/sizing.py} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=2um2
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {sg13g2_pr/rhigh.sym} 100 0 0 0 {name=R1
w=1u
l=3u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}

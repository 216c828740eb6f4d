v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PGA: gm-boosted source-degenerated pair, 3.3 V devices of IHP SG13G2} 0 -260 0 0 0.6 0.6 {}
T {sizes written by blocks/pga/sizing.py from sizing.json; run the script instead of editing w, l or ng} 0 -220 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 90 0 0 {name=p4 lab=inn}
C {opin.sym} -300 120 0 0 {name=p5 lab=outp}
C {opin.sym} -300 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 180 0 0 {name=p7 lab=g0}
C {ipin.sym} -300 210 0 0 {name=p8 lab=g1}
C {ipin.sym} -300 240 0 0 {name=p9 lab=g2}
C {ipin.sym} -300 270 0 0 {name=p10 lab=pd}
C {ipin.sym} -300 300 0 0 {name=p11 lab=ibias}
T {bias from ibias} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0
l=4u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP0
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vc}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MD1
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=vk}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MD2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=vk}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vk}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {half p: follower, feedback, copy and load} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MI1P
l=2u
w=28u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 310 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 340 0 0 {name=MCP
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 310 0 1 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 240 340 0 0 {name=l30 sig_type=std_logic lab=vc}
C {lab_pin.sym} 280 370 0 1 {name=l31 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 340 0 0 {name=M1P
l=0.5u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 310 0 1 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} 500 340 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 370 0 1 {name=l35 sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 340 0 0 {name=MKP
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 310 0 1 {name=l37 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 340 0 0 {name=l38 sig_type=std_logic lab=vk}
C {lab_pin.sym} 800 370 0 1 {name=l39 sig_type=std_logic lab=ep}
C {lab_pin.sym} 800 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 340 0 0 {name=M2P
l=1u
w=6u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 310 0 1 {name=l41 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1020 340 0 0 {name=l42 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1060 370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 340 0 0 {name=MFP
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 310 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 340 0 0 {name=l46 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1320 370 0 1 {name=l47 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 340 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 340 0 0 {name=MIFP
l=4u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 310 0 1 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1540 340 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 340 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 340 0 0 {name=M3P
l=1u
w=7.2u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 310 0 1 {name=l53 sig_type=std_logic lab=op}
C {lab_pin.sym} 1800 340 0 0 {name=l54 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1840 370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 340 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MLP
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l58 sig_type=std_logic lab=vk}
C {lab_pin.sym} 20 550 0 1 {name=l59 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 520 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 260 520 0 0 {name=RLP
w=2u
l=7.725u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 490 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 550 0 1 {name=l62 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=MCCP
l=1u
w=9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l64 sig_type=std_logic lab=xp}
C {lab_pin.sym} 540 550 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l66 sig_type=std_logic lab=vss}
T {half n: follower, feedback, copy and load} 0 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=MI1N
l=2u
w=28u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l68 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 890 0 1 {name=l69 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 860 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 860 0 0 {name=MCN
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 830 0 1 {name=l71 sig_type=std_logic lab=xn}
C {lab_pin.sym} 240 860 0 0 {name=l72 sig_type=std_logic lab=vc}
C {lab_pin.sym} 280 890 0 1 {name=l73 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 860 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 860 0 0 {name=M1N
l=0.5u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 830 0 1 {name=l75 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 860 0 0 {name=l76 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 890 0 1 {name=l77 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 860 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 860 0 0 {name=MKN
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 830 0 1 {name=l79 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 860 0 0 {name=l80 sig_type=std_logic lab=vk}
C {lab_pin.sym} 800 890 0 1 {name=l81 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 860 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 860 0 0 {name=M2N
l=1u
w=6u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 830 0 1 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 860 0 0 {name=l84 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 890 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 860 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 860 0 0 {name=MFN
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 830 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 860 0 0 {name=l88 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1320 890 0 1 {name=l89 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 860 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 860 0 0 {name=MIFN
l=4u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 830 0 1 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1540 860 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 890 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 860 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 860 0 0 {name=M3N
l=1u
w=7.2u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 830 0 1 {name=l95 sig_type=std_logic lab=on}
C {lab_pin.sym} 1800 860 0 0 {name=l96 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1840 890 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 860 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MLN
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1040 0 0 {name=l100 sig_type=std_logic lab=vk}
C {lab_pin.sym} 20 1070 0 1 {name=l101 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1040 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 260 1040 0 0 {name=RLN
w=2u
l=7.725u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1010 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1070 0 1 {name=l104 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=MCCN
l=1u
w=9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1010 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l106 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 1070 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {degeneration bank: eight unit segments} 0 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1380 0 0 {name=MSA0
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1350 0 1 {name=l109 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 1380 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1410 0 1 {name=l111 sig_type=std_logic lab=hi0}
C {lab_pin.sym} 20 1380 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 260 1380 0 0 {name=RU0
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1350 0 1 {name=l113 sig_type=std_logic lab=hi0}
C {lab_pin.sym} 260 1410 0 1 {name=l114 sig_type=std_logic lab=lo0}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1380 0 0 {name=MSB0
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1350 0 1 {name=l115 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 1380 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1410 0 1 {name=l117 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 540 1380 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1380 0 0 {name=MSA1
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1350 0 1 {name=l119 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 1380 0 0 {name=l120 sig_type=std_logic lab=k0}
C {lab_pin.sym} 800 1410 0 1 {name=l121 sig_type=std_logic lab=hi1}
C {lab_pin.sym} 800 1380 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 1380 0 0 {name=RU1
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1350 0 1 {name=l123 sig_type=std_logic lab=hi1}
C {lab_pin.sym} 1040 1410 0 1 {name=l124 sig_type=std_logic lab=lo1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1380 0 0 {name=MSB1
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1350 0 1 {name=l125 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 1380 0 0 {name=l126 sig_type=std_logic lab=k0}
C {lab_pin.sym} 1320 1410 0 1 {name=l127 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1320 1380 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1380 0 0 {name=MSA2
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1350 0 1 {name=l129 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 1380 0 0 {name=l130 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1580 1410 0 1 {name=l131 sig_type=std_logic lab=hi2}
C {lab_pin.sym} 1580 1380 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1820 1380 0 0 {name=RU2
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1350 0 1 {name=l133 sig_type=std_logic lab=hi2}
C {lab_pin.sym} 1820 1410 0 1 {name=l134 sig_type=std_logic lab=lo2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MSB2
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l135 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 1560 0 0 {name=l136 sig_type=std_logic lab=k1}
C {lab_pin.sym} 20 1590 0 1 {name=l137 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 20 1560 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1560 0 0 {name=MSA3
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1530 0 1 {name=l139 sig_type=std_logic lab=sp}
C {lab_pin.sym} 240 1560 0 0 {name=l140 sig_type=std_logic lab=k1}
C {lab_pin.sym} 280 1590 0 1 {name=l141 sig_type=std_logic lab=hi3}
C {lab_pin.sym} 280 1560 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 520 1560 0 0 {name=RU3
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1530 0 1 {name=l143 sig_type=std_logic lab=hi3}
C {lab_pin.sym} 520 1590 0 1 {name=l144 sig_type=std_logic lab=lo3}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1560 0 0 {name=MSB3
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1530 0 1 {name=l145 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 1560 0 0 {name=l146 sig_type=std_logic lab=k1}
C {lab_pin.sym} 800 1590 0 1 {name=l147 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 800 1560 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1560 0 0 {name=MSA4
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1530 0 1 {name=l149 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 1560 0 0 {name=l150 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1060 1590 0 1 {name=l151 sig_type=std_logic lab=hi4}
C {lab_pin.sym} 1060 1560 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 1560 0 0 {name=RU4
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1530 0 1 {name=l153 sig_type=std_logic lab=hi4}
C {lab_pin.sym} 1300 1590 0 1 {name=l154 sig_type=std_logic lab=lo4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1560 0 0 {name=MSB4
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1530 0 1 {name=l155 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1540 1560 0 0 {name=l156 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1580 1590 0 1 {name=l157 sig_type=std_logic lab=lo4}
C {lab_pin.sym} 1580 1560 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1560 0 0 {name=MSA5
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1530 0 1 {name=l159 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 1560 0 0 {name=l160 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1840 1590 0 1 {name=l161 sig_type=std_logic lab=hi5}
C {lab_pin.sym} 1840 1560 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1740 0 0 {name=RU5
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1710 0 1 {name=l163 sig_type=std_logic lab=hi5}
C {lab_pin.sym} 0 1770 0 1 {name=l164 sig_type=std_logic lab=lo5}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1740 0 0 {name=MSB5
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1710 0 1 {name=l165 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 1740 0 0 {name=l166 sig_type=std_logic lab=k2}
C {lab_pin.sym} 280 1770 0 1 {name=l167 sig_type=std_logic lab=lo5}
C {lab_pin.sym} 280 1740 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1740 0 0 {name=MSA6
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1710 0 1 {name=l169 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 1740 0 0 {name=l170 sig_type=std_logic lab=k2}
C {lab_pin.sym} 540 1770 0 1 {name=l171 sig_type=std_logic lab=hi6}
C {lab_pin.sym} 540 1740 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 780 1740 0 0 {name=RU6
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1710 0 1 {name=l173 sig_type=std_logic lab=hi6}
C {lab_pin.sym} 780 1770 0 1 {name=l174 sig_type=std_logic lab=lo6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1740 0 0 {name=MSB6
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1710 0 1 {name=l175 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 1740 0 0 {name=l176 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1060 1770 0 1 {name=l177 sig_type=std_logic lab=lo6}
C {lab_pin.sym} 1060 1740 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1740 0 0 {name=MSA7
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1710 0 1 {name=l179 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 1740 0 0 {name=l180 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1320 1770 0 1 {name=l181 sig_type=std_logic lab=hi7}
C {lab_pin.sym} 1320 1740 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 1740 0 0 {name=RU7
w=2u
l=7.68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1710 0 1 {name=l183 sig_type=std_logic lab=hi7}
C {lab_pin.sym} 1560 1770 0 1 {name=l184 sig_type=std_logic lab=lo7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1740 0 0 {name=MSB7
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1710 0 1 {name=l185 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 1740 0 0 {name=l186 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1840 1770 0 1 {name=l187 sig_type=std_logic lab=lo7}
C {lab_pin.sym} 1840 1740 0 1 {name=l188 sig_type=std_logic lab=vss}
T {gain code buffers: k = g or pd} 0 2020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MNP0A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l190 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 2110 0 1 {name=l191 sig_type=std_logic lab=m0}
C {lab_pin.sym} 20 2080 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2080 0 0 {name=MNP0B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2050 0 1 {name=l193 sig_type=std_logic lab=m0}
C {lab_pin.sym} 240 2080 0 0 {name=l194 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 2110 0 1 {name=l195 sig_type=std_logic lab=z0}
C {lab_pin.sym} 280 2080 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2080 0 0 {name=MNN0A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2050 0 1 {name=l197 sig_type=std_logic lab=z0}
C {lab_pin.sym} 500 2080 0 0 {name=l198 sig_type=std_logic lab=g0}
C {lab_pin.sym} 540 2110 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2080 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2080 0 0 {name=MNN0B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 2050 0 1 {name=l201 sig_type=std_logic lab=z0}
C {lab_pin.sym} 760 2080 0 0 {name=l202 sig_type=std_logic lab=pd}
C {lab_pin.sym} 800 2110 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2080 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2080 0 0 {name=MBP0
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2050 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2080 0 0 {name=l206 sig_type=std_logic lab=z0}
C {lab_pin.sym} 1060 2110 0 1 {name=l207 sig_type=std_logic lab=k0}
C {lab_pin.sym} 1060 2080 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2080 0 0 {name=MBN0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2050 0 1 {name=l209 sig_type=std_logic lab=k0}
C {lab_pin.sym} 1280 2080 0 0 {name=l210 sig_type=std_logic lab=z0}
C {lab_pin.sym} 1320 2110 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2080 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2080 0 0 {name=MNP1A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2050 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2080 0 0 {name=l214 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1580 2110 0 1 {name=l215 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 2080 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2080 0 0 {name=MNP1B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 2050 0 1 {name=l217 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1800 2080 0 0 {name=l218 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1840 2110 0 1 {name=l219 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1840 2080 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2260 0 0 {name=MNN1A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2230 0 1 {name=l221 sig_type=std_logic lab=z1}
C {lab_pin.sym} -20 2260 0 0 {name=l222 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 2290 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2260 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2260 0 0 {name=MNN1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2230 0 1 {name=l225 sig_type=std_logic lab=z1}
C {lab_pin.sym} 240 2260 0 0 {name=l226 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 2290 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2260 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2260 0 0 {name=MBP1
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 2230 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2260 0 0 {name=l230 sig_type=std_logic lab=z1}
C {lab_pin.sym} 540 2290 0 1 {name=l231 sig_type=std_logic lab=k1}
C {lab_pin.sym} 540 2260 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2260 0 0 {name=MBN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 2230 0 1 {name=l233 sig_type=std_logic lab=k1}
C {lab_pin.sym} 760 2260 0 0 {name=l234 sig_type=std_logic lab=z1}
C {lab_pin.sym} 800 2290 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2260 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2260 0 0 {name=MNP2A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2230 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2260 0 0 {name=l238 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1060 2290 0 1 {name=l239 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1060 2260 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2260 0 0 {name=MNP2B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2230 0 1 {name=l241 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1280 2260 0 0 {name=l242 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 2290 0 1 {name=l243 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1320 2260 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2260 0 0 {name=MNN2A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2230 0 1 {name=l245 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1540 2260 0 0 {name=l246 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1580 2290 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2260 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2260 0 0 {name=MNN2B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 2230 0 1 {name=l249 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1800 2260 0 0 {name=l250 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1840 2290 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2260 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2440 0 0 {name=MBP2
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2410 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2440 0 0 {name=l254 sig_type=std_logic lab=z2}
C {lab_pin.sym} 20 2470 0 1 {name=l255 sig_type=std_logic lab=k2}
C {lab_pin.sym} 20 2440 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2440 0 0 {name=MBN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2410 0 1 {name=l257 sig_type=std_logic lab=k2}
C {lab_pin.sym} 240 2440 0 0 {name=l258 sig_type=std_logic lab=z2}
C {lab_pin.sym} 280 2470 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2440 0 1 {name=l260 sig_type=std_logic lab=vss}
T {power-down} 0 2720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2780 0 0 {name=MPDIP
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2750 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2780 0 0 {name=l262 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2810 0 1 {name=l263 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2780 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2780 0 0 {name=MPDIN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2750 0 1 {name=l265 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 240 2780 0 0 {name=l266 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 2810 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2780 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2780 0 0 {name=MPDB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2750 0 1 {name=l269 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 2780 0 0 {name=l270 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 2810 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2780 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2780 0 0 {name=MPDPB
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2750 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 2780 0 0 {name=l274 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 800 2810 0 1 {name=l275 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 2780 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2780 0 0 {name=MPDC
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2750 0 1 {name=l277 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1020 2780 0 0 {name=l278 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 2810 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2780 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2780 0 0 {name=MPDK
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2750 0 1 {name=l281 sig_type=std_logic lab=vk}
C {lab_pin.sym} 1280 2780 0 0 {name=l282 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 2810 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2780 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2780 0 0 {name=MPDXP
l=1u
w=4.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2750 0 1 {name=l285 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1540 2780 0 0 {name=l286 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 2810 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2780 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2780 0 0 {name=MPDXN
l=1u
w=4.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 2750 0 1 {name=l289 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1800 2780 0 0 {name=l290 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1840 2810 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2780 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2960 0 0 {name=MPDGP
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2930 0 1 {name=l293 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 2960 0 0 {name=l294 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2990 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2960 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2960 0 0 {name=MPDGN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2930 0 1 {name=l297 sig_type=std_logic lab=gn}
C {lab_pin.sym} 240 2960 0 0 {name=l298 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 2990 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2960 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2960 0 0 {name=MPDSP
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2930 0 1 {name=l301 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 2960 0 0 {name=l302 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 2990 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2960 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2960 0 0 {name=MPDSN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 2930 0 1 {name=l305 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 2960 0 0 {name=l306 sig_type=std_logic lab=pd}
C {lab_pin.sym} 800 2990 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2960 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2960 0 0 {name=MPDEP
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2930 0 1 {name=l309 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1020 2960 0 0 {name=l310 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 2990 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2960 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2960 0 0 {name=MPDEN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2930 0 1 {name=l313 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 2960 0 0 {name=l314 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 2990 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2960 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2960 0 0 {name=MPDOP
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2930 0 1 {name=l317 sig_type=std_logic lab=op}
C {lab_pin.sym} 1540 2960 0 0 {name=l318 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 2990 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2960 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2960 0 0 {name=MPDON
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 2930 0 1 {name=l321 sig_type=std_logic lab=on}
C {lab_pin.sym} 1800 2960 0 0 {name=l322 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1840 2990 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2960 0 1 {name=l324 sig_type=std_logic lab=vss}
T {compensation switched by the code: each capacitor is on while its k is low} 0 3060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3160 0 0 {name=MCK1P
l=1u
w=13.5u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3130 0 1 {name=l325 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 3160 0 0 {name=l326 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 3190 0 1 {name=l327 sig_type=std_logic lab=k1}
C {lab_pin.sym} 20 3160 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3160 0 0 {name=MCK2P
l=1u
w=13.5u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 3130 0 1 {name=l329 sig_type=std_logic lab=k2}
C {lab_pin.sym} 240 3160 0 0 {name=l330 sig_type=std_logic lab=xp}
C {lab_pin.sym} 280 3190 0 1 {name=l331 sig_type=std_logic lab=k2}
C {lab_pin.sym} 280 3160 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3160 0 0 {name=MCK2N
l=1u
w=13.5u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3130 0 1 {name=l333 sig_type=std_logic lab=k2}
C {lab_pin.sym} 500 3160 0 0 {name=l334 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 3190 0 1 {name=l335 sig_type=std_logic lab=k2}
C {lab_pin.sym} 540 3160 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3160 0 0 {name=MCK1N
l=1u
w=13.5u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 3130 0 1 {name=l337 sig_type=std_logic lab=k1}
C {lab_pin.sym} 760 3160 0 0 {name=l338 sig_type=std_logic lab=xn}
C {lab_pin.sym} 800 3190 0 1 {name=l339 sig_type=std_logic lab=k1}
C {lab_pin.sym} 800 3160 0 1 {name=l340 sig_type=std_logic lab=vss}
T {bank units held at vss while switched off: each pull-down is on while its z is high} 0 3300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=MHU1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3370 0 1 {name=l341 sig_type=std_logic lab=hi1}
C {lab_pin.sym} -20 3400 0 0 {name=l342 sig_type=std_logic lab=z0}
C {lab_pin.sym} 20 3430 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3400 0 0 {name=MHU2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 3370 0 1 {name=l345 sig_type=std_logic lab=hi2}
C {lab_pin.sym} 240 3400 0 0 {name=l346 sig_type=std_logic lab=z1}
C {lab_pin.sym} 280 3430 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3400 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3400 0 0 {name=MHU3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3370 0 1 {name=l349 sig_type=std_logic lab=hi3}
C {lab_pin.sym} 500 3400 0 0 {name=l350 sig_type=std_logic lab=z1}
C {lab_pin.sym} 540 3430 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3400 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3400 0 0 {name=MHU4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 3370 0 1 {name=l353 sig_type=std_logic lab=hi4}
C {lab_pin.sym} 760 3400 0 0 {name=l354 sig_type=std_logic lab=z2}
C {lab_pin.sym} 800 3430 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 3400 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3400 0 0 {name=MHU5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 3370 0 1 {name=l357 sig_type=std_logic lab=hi5}
C {lab_pin.sym} 1020 3400 0 0 {name=l358 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1060 3430 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3400 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3400 0 0 {name=MHU6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3370 0 1 {name=l361 sig_type=std_logic lab=hi6}
C {lab_pin.sym} 1280 3400 0 0 {name=l362 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1320 3430 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 3400 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3400 0 0 {name=MHU7
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 3370 0 1 {name=l365 sig_type=std_logic lab=hi7}
C {lab_pin.sym} 1540 3400 0 0 {name=l366 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1580 3430 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3400 0 1 {name=l368 sig_type=std_logic lab=vss}

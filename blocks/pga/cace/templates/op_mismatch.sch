v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/cace_benches.py from benches/pga/op.sp; edit the deck and run the script} 0 -300 0 0 0.4 0.4 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 240 0 0 0 {name=Vcm value=\{vcm\}}
C {lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=cm}
C {lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 480 0 0 0 {name=Vdiff value=0}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=drive}
C {lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {vcvs.sym} 720 0 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=cm}
C {lab_pin.sym} 680 -20 0 0 {name=l9 sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 20 0 0 {name=l10 sig_type=std_logic lab=0}
C {vcvs.sym} 960 0 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} 960 -30 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 960 30 0 0 {name=l12 sig_type=std_logic lab=cm}
C {lab_pin.sym} 920 -20 0 0 {name=l13 sig_type=std_logic lab=drive}
C {lab_pin.sym} 920 20 0 0 {name=l14 sig_type=std_logic lab=0}
C {vcvs.sym} 1200 0 0 0 {name=Epd value="\{1 - enabled\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 1160 -20 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 20 0 0 {name=l18 sig_type=std_logic lab=0}
C {isource.sym} 1440 0 0 0 {name=Iref value=\{iref\}}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 30 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {vccs.sym} 1680 0 0 0 {name=Gref value="\{iref / vdd\}"}
C {lab_pin.sym} 1680 -30 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1680 30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -20 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1640 20 0 0 {name=l24 sig_type=std_logic lab=0}
C {vcvs.sym} 1920 0 0 0 {name=Eg0 value=\{code0\}}
C {lab_pin.sym} 1920 -30 0 0 {name=l25 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1920 30 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 1880 -20 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 20 0 0 {name=l28 sig_type=std_logic lab=0}
C {vcvs.sym} 2160 0 0 0 {name=Eg1 value=\{code1\}}
C {lab_pin.sym} 2160 -30 0 0 {name=l29 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2160 30 0 0 {name=l30 sig_type=std_logic lab=0}
C {lab_pin.sym} 2120 -20 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 20 0 0 {name=l32 sig_type=std_logic lab=0}
C {vcvs.sym} 2400 0 0 0 {name=Eg2 value=\{code2\}}
C {lab_pin.sym} 2400 -30 0 0 {name=l33 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2400 30 0 0 {name=l34 sig_type=std_logic lab=0}
C {lab_pin.sym} 2360 -20 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 20 0 0 {name=l36 sig_type=std_logic lab=0}
C {pga.sym} 2640 0 0 0 {name=Xdut}
C {lab_pin.sym} 2540 -160 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -125 0 0 {name=l38 sig_type=std_logic lab=0}
C {lab_pin.sym} 2540 -90 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2540 -55 0 0 {name=l40 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2740 -20 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2740 20 0 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 -20 0 0 {name=l43 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2540 15 0 0 {name=l44 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2540 50 0 0 {name=l45 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2540 85 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2540 120 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {capa.sym} 2880 0 0 0 {name=Coutp value=\{cload\}}
C {lab_pin.sym} 2880 -30 0 0 {name=l48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2880 30 0 0 {name=l49 sig_type=std_logic lab=0}
C {capa.sym} 3120 0 0 0 {name=Coutn value=\{cload\}}
C {lab_pin.sym} 3120 -30 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3120 30 0 0 {name=l51 sig_type=std_logic lab=0}
C {code_shown.sym} 0 300 0 0 {name=deck only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{mos\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{mos\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_CACE\{res\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib cap_CACE\{res\}_mismatch
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.param vcm = 1.65
.param iref = 10u
.param cload = 150f
.param enabled = 1
.param code0 = 0 code1 = 0 code2 = 0
.include CACE\{root\}/benches/pga/nodeset_xdut.inc
.include CACE\{root\}/benches/pga/control/op.inc
.control
shell touch CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}

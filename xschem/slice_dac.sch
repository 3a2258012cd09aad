v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
slice_dac.sch           offset-binary slicing current DAC
============================================================} -400 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=slice7}
C {ipin.sym} -400 120 0 0 {name=p4 lab=slice6}
C {ipin.sym} -400 160 0 0 {name=p5 lab=slice5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=slice4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=slice3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=slice2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=slice1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=slice0}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vbn}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vbp}
C {iopin.sym} -400 480 0 0 {name=p13 lab=rep_in}
T {----------------------------------------
reference current
----------------------------------------} 0 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MTL
L=10
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 80 160 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 120 190 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l4 lab=vss}
T {tail from vbn} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=MIA
L=1
W=16
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l5 lab=m}
C {lab_pin.sym} 780 160 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 820 190 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 820 160 0 1 {name=l8 lab=vss}
T {input pair, wide so MTL keeps its headroom} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 160 0 0 {name=MIB
L=1
W=16
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l9 lab=o}
C {lab_pin.sym} 1480 160 0 0 {name=l10 lab=s}
C {lab_pin.sym} 1520 190 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1520 160 0 1 {name=l12 lab=vss}
T {input pair, wide so MTL keeps its headroom} 1590 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MLA
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 80 320 0 0 {name=l14 lab=m}
C {lab_pin.sym} 120 350 0 1 {name=l15 lab=m}
C {lab_pin.sym} 120 320 0 1 {name=l16 lab=vdd}
T {mirror load} 190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MLB
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l18 lab=m}
C {lab_pin.sym} 820 350 0 1 {name=l19 lab=o}
C {lab_pin.sym} 820 320 0 1 {name=l20 lab=vdd}
T {mirror load} 890 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 320 0 0 {name=CO
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} 1500 290 0 1 {name=l21 lab=o}
C {lab_pin.sym} 1500 350 0 1 {name=l22 lab=vss}
T {dominant pole of the loop} 1590 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 480 0 0 {name=MPASS
L=1
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l23 lab=ca}
C {lab_pin.sym} 80 480 0 0 {name=l24 lab=o}
C {lab_pin.sym} 120 510 0 1 {name=l25 lab=s}
C {lab_pin.sym} 120 480 0 1 {name=l26 lab=vss}
T {follower, holds s at vbn} 190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=RV
W=0.35
L=1052
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 450 0 1 {name=l27 lab=s}
C {lab_pin.sym} 800 510 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 780 480 0 0 {name=l29 lab=vss}
T {vbn across RV sets every current below} 890 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MLIM
L=0.5
W=48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1480 480 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1520 510 0 1 {name=l32 lab=v3}
C {lab_pin.sym} 1520 480 0 1 {name=l33 lab=vdd}
T {power-down cut, in triode awake; wide so v3 recovers fast on wake, L=0.5 for leakage at 85 C} 1590 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 640 0 0 {name=MPA
L=4
W=32
nf=32
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l34 lab=v3}
C {lab_pin.sym} 80 640 0 0 {name=l35 lab=ca}
C {lab_pin.sym} 120 670 0 1 {name=l36 lab=ca}
C {lab_pin.sym} 120 640 0 1 {name=l37 lab=vdd}
T {lvt in weak inversion for the follower's headroom at ss_cold} 190 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=MCA
L=4
W=32
nf=32
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l38 lab=v3}
C {lab_pin.sym} 780 640 0 0 {name=l39 lab=ca}
C {lab_pin.sym} 820 670 0 1 {name=l40 lab=w}
C {lab_pin.sym} 820 640 0 1 {name=l41 lab=vdd}
T {copy of MPA} 890 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MNW
L=2
W=4
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l42 lab=w}
C {lab_pin.sym} 1480 640 0 0 {name=l43 lab=w}
C {lab_pin.sym} 1520 670 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1520 640 0 1 {name=l45 lab=vss}
T {NMOS diode} 1590 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MX
L=2
W=47
nf=47
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l46 lab=cb}
C {lab_pin.sym} 80 800 0 0 {name=l47 lab=w}
C {lab_pin.sym} 120 830 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 120 800 0 1 {name=l49 lab=vss}
T {47 fingers of MNW, sets the current of MPB} 190 780 0 0 0.2 0.2 {}
T {----------------------------------------
unit diode and bits
----------------------------------------} 0 930 0 0 0.3 0.3 {}
T {Unit pfet 0.42/8 at 8 LSB, in moderate inversion: its area keeps mismatch low, its gate capacitance keeps cb fast.} 0 1100 0 0 0.2 0.2 {}
T {An off bit has its gate at v3 and leaves the cb line, so cb carries only the bits in use.} 0 1260 0 0 0.2 0.2 {}
T {The kit scales the corner Vt shift by total width, so bits of few fingers shift more at ss and ff.} 0 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MPB
L=8
W=53.76
nf=128
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l50 lab=v3}
C {lab_pin.sym} 80 1600 0 0 {name=l51 lab=cb}
C {lab_pin.sym} 120 1630 0 1 {name=l52 lab=cb}
C {lab_pin.sym} 120 1600 0 1 {name=l53 lab=vdd}
T {128 units; its current sets how fast cb settles} 190 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPC
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l54 lab=cb}
C {lab_pin.sym} 780 1600 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 820 1630 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l57 lab=vdd}
T {holds cb low in power-down, so MPB charges cb on wake rather than MX slewing it down} 890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MB0
L=8
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l58 lab=v3}
C {lab_pin.sym} 1480 1600 0 0 {name=l59 lab=g0}
C {lab_pin.sym} 1520 1630 0 1 {name=l60 lab=sum}
C {lab_pin.sym} 1520 1600 0 1 {name=l61 lab=vdd}
T {bit 0, one unit} 1590 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1760 0 0 {name=MG0
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l62 lab=cb}
C {lab_pin.sym} 80 1760 0 0 {name=l63 lab=slice0}
C {lab_pin.sym} 120 1790 0 1 {name=l64 lab=g0}
C {lab_pin.sym} 120 1760 0 1 {name=l65 lab=vss}
T {bit 0 gate to cb} 190 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1760 0 0 {name=MU0
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l66 lab=v3}
C {lab_pin.sym} 780 1760 0 0 {name=l67 lab=slice0}
C {lab_pin.sym} 820 1790 0 1 {name=l68 lab=g0}
C {lab_pin.sym} 820 1760 0 1 {name=l69 lab=vdd}
T {bit 0 gate to v3} 890 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1760 0 0 {name=MB1
L=8
W=0.84
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 1 {name=l70 lab=v3}
C {lab_pin.sym} 1480 1760 0 0 {name=l71 lab=g1}
C {lab_pin.sym} 1520 1790 0 1 {name=l72 lab=sum}
C {lab_pin.sym} 1520 1760 0 1 {name=l73 lab=vdd}
T {bit 1, 2 units} 1590 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=MG1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 1890 0 1 {name=l74 lab=cb}
C {lab_pin.sym} 80 1920 0 0 {name=l75 lab=slice1}
C {lab_pin.sym} 120 1950 0 1 {name=l76 lab=g1}
C {lab_pin.sym} 120 1920 0 1 {name=l77 lab=vss}
T {bit 1 gate to cb} 190 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=MU1
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1890 0 1 {name=l78 lab=v3}
C {lab_pin.sym} 780 1920 0 0 {name=l79 lab=slice1}
C {lab_pin.sym} 820 1950 0 1 {name=l80 lab=g1}
C {lab_pin.sym} 820 1920 0 1 {name=l81 lab=vdd}
T {bit 1 gate to v3} 890 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1920 0 0 {name=MB2
L=8
W=1.68
nf=4
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 1 {name=l82 lab=v3}
C {lab_pin.sym} 1480 1920 0 0 {name=l83 lab=g2}
C {lab_pin.sym} 1520 1950 0 1 {name=l84 lab=sum}
C {lab_pin.sym} 1520 1920 0 1 {name=l85 lab=vdd}
T {bit 2, 4 units} 1590 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=MG2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2050 0 1 {name=l86 lab=cb}
C {lab_pin.sym} 80 2080 0 0 {name=l87 lab=slice2}
C {lab_pin.sym} 120 2110 0 1 {name=l88 lab=g2}
C {lab_pin.sym} 120 2080 0 1 {name=l89 lab=vss}
T {bit 2 gate to cb} 190 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2080 0 0 {name=MU2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l90 lab=v3}
C {lab_pin.sym} 780 2080 0 0 {name=l91 lab=slice2}
C {lab_pin.sym} 820 2110 0 1 {name=l92 lab=g2}
C {lab_pin.sym} 820 2080 0 1 {name=l93 lab=vdd}
T {bit 2 gate to v3} 890 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2080 0 0 {name=MB3
L=8
W=3.36
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 1 {name=l94 lab=v3}
C {lab_pin.sym} 1480 2080 0 0 {name=l95 lab=g3}
C {lab_pin.sym} 1520 2110 0 1 {name=l96 lab=sum}
C {lab_pin.sym} 1520 2080 0 1 {name=l97 lab=vdd}
T {bit 3, 8 units} 1590 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2240 0 0 {name=MG3
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l98 lab=cb}
C {lab_pin.sym} 80 2240 0 0 {name=l99 lab=slice3}
C {lab_pin.sym} 120 2270 0 1 {name=l100 lab=g3}
C {lab_pin.sym} 120 2240 0 1 {name=l101 lab=vss}
T {bit 3 gate to cb} 190 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2240 0 0 {name=MU3
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2210 0 1 {name=l102 lab=v3}
C {lab_pin.sym} 780 2240 0 0 {name=l103 lab=slice3}
C {lab_pin.sym} 820 2270 0 1 {name=l104 lab=g3}
C {lab_pin.sym} 820 2240 0 1 {name=l105 lab=vdd}
T {bit 3 gate to v3} 890 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2240 0 0 {name=MB4
L=8
W=6.72
nf=16
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 1 {name=l106 lab=v3}
C {lab_pin.sym} 1480 2240 0 0 {name=l107 lab=g4}
C {lab_pin.sym} 1520 2270 0 1 {name=l108 lab=sum}
C {lab_pin.sym} 1520 2240 0 1 {name=l109 lab=vdd}
T {bit 4, 16 units} 1590 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=MG4
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2370 0 1 {name=l110 lab=cb}
C {lab_pin.sym} 80 2400 0 0 {name=l111 lab=slice4}
C {lab_pin.sym} 120 2430 0 1 {name=l112 lab=g4}
C {lab_pin.sym} 120 2400 0 1 {name=l113 lab=vss}
T {bit 4 gate to cb} 190 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MU4
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l114 lab=v3}
C {lab_pin.sym} 780 2400 0 0 {name=l115 lab=slice4}
C {lab_pin.sym} 820 2430 0 1 {name=l116 lab=g4}
C {lab_pin.sym} 820 2400 0 1 {name=l117 lab=vdd}
T {bit 4 gate to v3} 890 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MB5
L=8
W=13.44
nf=32
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l118 lab=v3}
C {lab_pin.sym} 1480 2400 0 0 {name=l119 lab=g5}
C {lab_pin.sym} 1520 2430 0 1 {name=l120 lab=sum}
C {lab_pin.sym} 1520 2400 0 1 {name=l121 lab=vdd}
T {bit 5, 32 units} 1590 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2560 0 0 {name=MG5
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2530 0 1 {name=l122 lab=cb}
C {lab_pin.sym} 80 2560 0 0 {name=l123 lab=slice5}
C {lab_pin.sym} 120 2590 0 1 {name=l124 lab=g5}
C {lab_pin.sym} 120 2560 0 1 {name=l125 lab=vss}
T {bit 5 gate to cb} 190 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2560 0 0 {name=MU5
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2530 0 1 {name=l126 lab=v3}
C {lab_pin.sym} 780 2560 0 0 {name=l127 lab=slice5}
C {lab_pin.sym} 820 2590 0 1 {name=l128 lab=g5}
C {lab_pin.sym} 820 2560 0 1 {name=l129 lab=vdd}
T {bit 5 gate to v3} 890 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2560 0 0 {name=MB6
L=8
W=26.88
nf=64
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2530 0 1 {name=l130 lab=v3}
C {lab_pin.sym} 1480 2560 0 0 {name=l131 lab=g6}
C {lab_pin.sym} 1520 2590 0 1 {name=l132 lab=sum}
C {lab_pin.sym} 1520 2560 0 1 {name=l133 lab=vdd}
T {bit 6, 64 units} 1590 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2720 0 0 {name=MG6
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2690 0 1 {name=l134 lab=cb}
C {lab_pin.sym} 80 2720 0 0 {name=l135 lab=slice6}
C {lab_pin.sym} 120 2750 0 1 {name=l136 lab=g6}
C {lab_pin.sym} 120 2720 0 1 {name=l137 lab=vss}
T {bit 6 gate to cb} 190 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2720 0 0 {name=MU6
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2690 0 1 {name=l138 lab=v3}
C {lab_pin.sym} 780 2720 0 0 {name=l139 lab=slice6}
C {lab_pin.sym} 820 2750 0 1 {name=l140 lab=g6}
C {lab_pin.sym} 820 2720 0 1 {name=l141 lab=vdd}
T {bit 6 gate to v3} 890 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2720 0 0 {name=MB7
L=8
W=53.76
nf=128
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2690 0 1 {name=l142 lab=v3}
C {lab_pin.sym} 1480 2720 0 0 {name=l143 lab=g7}
C {lab_pin.sym} 1520 2750 0 1 {name=l144 lab=sum}
C {lab_pin.sym} 1520 2720 0 1 {name=l145 lab=vdd}
T {bit 7, 128 units} 1590 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2880 0 0 {name=MG7
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2850 0 1 {name=l146 lab=cb}
C {lab_pin.sym} 80 2880 0 0 {name=l147 lab=slice7}
C {lab_pin.sym} 120 2910 0 1 {name=l148 lab=g7}
C {lab_pin.sym} 120 2880 0 1 {name=l149 lab=vss}
T {bit 7 gate to cb} 190 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2880 0 0 {name=MU7
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2850 0 1 {name=l150 lab=v3}
C {lab_pin.sym} 780 2880 0 0 {name=l151 lab=slice7}
C {lab_pin.sym} 820 2910 0 1 {name=l152 lab=g7}
C {lab_pin.sym} 820 2880 0 1 {name=l153 lab=vdd}
T {bit 7 gate to v3} 890 2860 0 0 0.2 0.2 {}
T {----------------------------------------
divider and output
----------------------------------------} 0 3010 0 0 0.3 0.3 {}
T {MD to MO divides the bit current by 8, and its mismatch moves only the gain.} 0 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3360 0 0 {name=MD
L=4
W=32
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 3330 0 1 {name=l154 lab=sum}
C {lab_pin.sym} 80 3360 0 0 {name=l155 lab=sum}
C {lab_pin.sym} 120 3390 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 120 3360 0 1 {name=l157 lab=vss}
T {divider diode, 8 fingers} 190 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3360 0 0 {name=MO
L=4
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 3330 0 1 {name=l158 lab=rep_in}
C {lab_pin.sym} 780 3360 0 0 {name=l159 lab=sum}
C {lab_pin.sym} 820 3390 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 820 3360 0 1 {name=l161 lab=vss}
T {one finger, sinks the code current} 890 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3360 0 0 {name=MSRC
L=8
W=2.52
nf=6
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 3330 0 1 {name=l162 lab=v3}
C {lab_pin.sym} 1480 3360 0 0 {name=l163 lab=cb}
C {lab_pin.sym} 1520 3390 0 1 {name=l164 lab=rep_in}
C {lab_pin.sym} 1520 3360 0 1 {name=l165 lab=vdd}
T {6 units, the zero at code 48} 1590 3340 0 0 0.2 0.2 {}

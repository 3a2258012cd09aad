v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch                beta-multiplier bias with start-up and vb_in loop
============================================================} -400 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fast}
C {opin.sym} -400 160 0 0 {name=p5 lab=vb_in}
C {opin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 280 0 0 {name=p8 lab=bias_ok}
T {----------------------------------------
beta multiplier
----------------------------------------} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP2
L=1
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {vbp diode, one load unit at 10 uA} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
L=1
W=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {four vbn units, ratio 4 keeps the loop gain near 0.6} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1
W=1
L=26
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l9 lab=nr}
C {lab_pin.sym} 1500 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l11 lab=vss}
T {W=1 L=26 sets 10 uA at tt} 1590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=MP1
L=1
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 120 190 0 1 {name=l14 lab=vc}
C {lab_pin.sym} 120 160 0 1 {name=l15 lab=vdd}
T {copy of MP2 into the vbn branch} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=MDC
L=0.35
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l16 lab=vc}
C {lab_pin.sym} 780 160 0 0 {name=l17 lab=vc}
C {lab_pin.sym} 820 190 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 820 160 0 1 {name=l19 lab=vss}
T {wide diode, lifts vc for the MC cascode} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MN1
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l20 lab=vbn}
C {lab_pin.sym} 1480 160 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1520 190 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1520 160 0 1 {name=l23 lab=vss}
T {vbn diode, one sink unit at 10 uA} 1590 140 0 0 0.2 0.2 {}
T {----------------------------------------
start-up and power-down
----------------------------------------} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MSU1
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 80 520 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 120 550 0 1 {name=l26 lab=sm}
C {lab_pin.sym} 120 520 0 1 {name=l27 lab=vdd}
T {start-up off in power-down} 190 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=MSU5
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l28 lab=sm}
C {lab_pin.sym} 780 520 0 0 {name=l29 lab=vc}
C {lab_pin.sym} 820 550 0 1 {name=l30 lab=su}
C {lab_pin.sym} 820 520 0 1 {name=l31 lab=vdd}
T {conducts only while vc is low} 890 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MSU2
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l32 lab=vbp}
C {lab_pin.sym} 1480 520 0 0 {name=l33 lab=su}
C {lab_pin.sym} 1520 550 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1520 520 0 1 {name=l35 lab=vss}
T {weak kick on vbp, L=1 limits the overshoot} 1590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=MSU3
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l36 lab=su}
C {lab_pin.sym} 80 680 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 120 710 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 120 680 0 1 {name=l39 lab=vss}
T {ends the kick once vbn is up} 190 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 680 0 0 {name=MSU4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l40 lab=su}
C {lab_pin.sym} 780 680 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 820 710 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 680 0 1 {name=l43 lab=vss}
T {su low in power-down} 890 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=MPDP
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 650 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1480 680 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1520 710 0 1 {name=l46 lab=pdb}
C {lab_pin.sym} 1520 680 0 1 {name=l47 lab=vdd}
T {pd inverter, L=0.5 for low leakage at 85 C} 1590 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MPDN
L=0.5
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l48 lab=pdb}
C {lab_pin.sym} 80 840 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 120 870 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 120 840 0 1 {name=l51 lab=vss}
T {pd inverter, L=0.5 for low leakage at 85 C} 190 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=MPD1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 780 840 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 820 870 0 1 {name=l54 lab=vbp}
C {lab_pin.sym} 820 840 0 1 {name=l55 lab=vdd}
T {vbp to vdd in power-down} 890 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 840 0 0 {name=MPD2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l56 lab=vbn}
C {lab_pin.sym} 1480 840 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 1520 870 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1520 840 0 1 {name=l59 lab=vss}
T {vbn to vss in power-down} 1590 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MPD3
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l60 lab=vb_in}
C {lab_pin.sym} 80 1000 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 120 1030 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l63 lab=vss}
T {vb_in to vss, W=2 empties CL in 20 ns} 190 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MPD4
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l64 lab=x}
C {lab_pin.sym} 780 1000 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 820 1030 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l67 lab=vss}
T {follower gate low in power-down} 890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MPD5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l68 lab=vc}
C {lab_pin.sym} 1480 1000 0 0 {name=l69 lab=pd}
C {lab_pin.sym} 1520 1030 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l71 lab=vss}
T {vc low, so the start-up is armed on release} 1590 980 0 0 0.2 0.2 {}
T {----------------------------------------
vb_in loop
----------------------------------------} 0 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1360 0 0 {name=MPS
L=1
W=20
nf=5
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 80 1360 0 0 {name=l73 lab=gs}
C {lab_pin.sym} 120 1390 0 1 {name=l74 lab=x}
C {lab_pin.sym} 120 1360 0 1 {name=l75 lab=vdd}
T {2.5 load units, 25 uA at tt} 190 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1360 0 0 {name=RF
W=0.35
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1330 0 1 {name=l76 lab=vbp}
C {lab_pin.sym} 800 1390 0 1 {name=l77 lab=gs}
C {lab_pin.sym} 780 1360 0 0 {name=l78 lab=vss}
T {2 Mohm, with MCF a 4 kHz corner for core noise} 890 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1360 0 0 {name=MCF
L=20
W=120
nf=12
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1480 1360 0 0 {name=l80 lab=gs}
C {lab_pin.sym} 1520 1390 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 1360 0 1 {name=l82 lab=vdd}
T {about 20 pF, channel inverted at gs} 1590 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=MPGS
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 80 1520 0 0 {name=l84 lab=pdb}
C {lab_pin.sym} 120 1550 0 1 {name=l85 lab=gs}
C {lab_pin.sym} 120 1520 0 1 {name=l86 lab=vdd}
T {gs to vdd in power-down; L=0.5, because at L=0.15 its leakage at ff_hot walked gs up 0.2 mV a microsecond} 190 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1520 0 0 {name=MC
L=0.35
W=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 1490 0 1 {name=l87 lab=x}
C {lab_pin.sym} 780 1520 0 0 {name=l88 lab=vc}
C {lab_pin.sym} 820 1550 0 1 {name=l89 lab=dr}
C {lab_pin.sym} 820 1520 0 1 {name=l90 lab=vss}
T {cascode, W=6 puts the MREF drain near vb_in} 890 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1520 0 0 {name=MREF
L=0.35
W=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 1490 0 1 {name=l91 lab=dr}
C {lab_pin.sym} 1480 1520 0 0 {name=l92 lab=vb_in}
C {lab_pin.sym} 1520 1550 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 1520 0 1 {name=l94 lab=vss}
T {M1 density, W=3 at 25 uA} 1590 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1680 0 0 {name=MB
L=0.35
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 1650 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 80 1680 0 0 {name=l96 lab=x}
C {lab_pin.sym} 120 1710 0 1 {name=l97 lab=vb_in}
C {lab_pin.sym} 120 1680 0 1 {name=l98 lab=vss}
T {wide lvt follower, keeps x under 1.3 V at ss_cold} 190 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1680 0 0 {name=MIB
L=4
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1650 0 1 {name=l99 lab=vb_in}
C {lab_pin.sym} 780 1680 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 820 1710 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 820 1680 0 1 {name=l102 lab=vss}
T {about 4 uA follower sink, so vb_in can sink 2 uA} 890 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1680 0 0 {name=RZ
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 1650 0 1 {name=l103 lab=x}
C {lab_pin.sym} 1500 1710 0 1 {name=l104 lab=xz}
C {lab_pin.sym} 1480 1680 0 0 {name=l105 lab=vss}
T {21 kohm zero, phase margin near 75 degrees} 1590 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1840 0 0 {name=CZ
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {lab_pin.sym} 100 1810 0 1 {name=l106 lab=xz}
C {lab_pin.sym} 100 1870 0 1 {name=l107 lab=vss}
T {1.8 pF loop integrator at x} 190 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1840 0 0 {name=CL
model=cap_mim_m3_1
W=75
L=75
MF=1
spiceprefix=X}
C {lab_pin.sym} 800 1810 0 1 {name=l108 lab=vb_in}
C {lab_pin.sym} 800 1870 0 1 {name=l109 lab=vss}
T {11 pF on vb_in} 890 1820 0 0 0.2 0.2 {}
T {----------------------------------------
fast-charge leg
----------------------------------------} 0 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2200 0 0 {name=MGP
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2170 0 1 {name=l110 lab=gs}
C {lab_pin.sym} 80 2200 0 0 {name=l111 lab=fast}
C {lab_pin.sym} 120 2230 0 1 {name=l112 lab=gf}
C {lab_pin.sym} 120 2200 0 1 {name=l113 lab=vss}
T {passes gs while fast is high} 190 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=MGU
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 780 2200 0 0 {name=l115 lab=fast}
C {lab_pin.sym} 820 2230 0 1 {name=l116 lab=gf}
C {lab_pin.sym} 820 2200 0 1 {name=l117 lab=vdd}
T {turns MPF off once fast is low} 890 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2200 0 0 {name=MPF
L=1
W=60
nf=15
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1480 2200 0 0 {name=l119 lab=gf}
C {lab_pin.sym} 1520 2230 0 1 {name=l120 lab=f2}
C {lab_pin.sym} 1520 2200 0 1 {name=l121 lab=vdd}
T {three times MPS, 75 uA at tt} 1590 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2360 0 0 {name=MBF
L=0.35
W=60
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 2330 0 1 {name=l122 lab=f2}
C {lab_pin.sym} 80 2360 0 0 {name=l123 lab=f2}
C {lab_pin.sym} 120 2390 0 1 {name=l124 lab=f}
C {lab_pin.sym} 120 2360 0 1 {name=l125 lab=vss}
T {drops f2 near x, so MPF matches MPS} 190 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2360 0 0 {name=MREFF
L=0.35
W=9
nf=3
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 2330 0 1 {name=l126 lab=f}
C {lab_pin.sym} 780 2360 0 0 {name=l127 lab=f}
C {lab_pin.sym} 820 2390 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 820 2360 0 1 {name=l129 lab=vss}
T {three times MREF, same finger and density} 890 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2360 0 0 {name=MNFS
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2330 0 1 {name=l130 lab=f}
C {lab_pin.sym} 1480 2360 0 0 {name=l131 lab=fast}
C {lab_pin.sym} 1520 2390 0 1 {name=l132 lab=fr}
C {lab_pin.sym} 1520 2360 0 1 {name=l133 lab=vss}
T {joins the fast diode to vb_in, opens first} 1590 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2520 0 0 {name=RNF
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 2490 0 1 {name=l134 lab=fr}
C {lab_pin.sym} 100 2550 0 1 {name=l135 lab=vb_in}
C {lab_pin.sym} 80 2520 0 0 {name=l136 lab=vss}
T {limits what leg mismatch can push into vb_in} 190 2500 0 0 0.2 0.2 {}
T {----------------------------------------
gs precharge while fast is high
----------------------------------------} 0 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2880 0 0 {name=MFP
L=1
W=64
nf=16
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 2850 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 80 2880 0 0 {name=l138 lab=n2}
C {lab_pin.sym} 120 2910 0 1 {name=l139 lab=n2}
C {lab_pin.sym} 120 2880 0 1 {name=l140 lab=vdd}
T {eight vbp units, diode that charges gs} 190 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2880 0 0 {name=MFS2
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 2850 0 1 {name=l141 lab=n2}
C {lab_pin.sym} 780 2880 0 0 {name=l142 lab=fast}
C {lab_pin.sym} 820 2910 0 1 {name=l143 lab=gs}
C {lab_pin.sym} 820 2880 0 1 {name=l144 lab=vss}
T {ties gs to the diode while fast is high} 890 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2880 0 0 {name=MFN
L=1
W=64
nf=32
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 1480 2880 0 0 {name=l146 lab=gn}
C {lab_pin.sym} 1520 2910 0 1 {name=l147 lab=nrf}
C {lab_pin.sym} 1520 2880 0 1 {name=l148 lab=vss}
T {eight copies of MN2, so gs lands on vbp} 1590 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 3040 0 0 {name=RFN
W=8
L=26
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 3010 0 1 {name=l149 lab=nrf}
C {lab_pin.sym} 100 3070 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 80 3040 0 0 {name=l151 lab=vss}
T {R1 / 8} 190 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3040 0 0 {name=MGN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 3010 0 1 {name=l152 lab=vbn}
C {lab_pin.sym} 780 3040 0 0 {name=l153 lab=fast}
C {lab_pin.sym} 820 3070 0 1 {name=l154 lab=gn}
C {lab_pin.sym} 820 3040 0 1 {name=l155 lab=vss}
T {lvt pass, vbn is near 0.8 V at ss_cold} 890 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3040 0 0 {name=MGD
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 3010 0 1 {name=l156 lab=gn}
C {lab_pin.sym} 1480 3040 0 0 {name=l157 lab=fastb}
C {lab_pin.sym} 1520 3070 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1520 3040 0 1 {name=l159 lab=vss}
T {turns MFN off once fast is low} 1590 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3200 0 0 {name=MFSP
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 3170 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 80 3200 0 0 {name=l161 lab=fast}
C {lab_pin.sym} 120 3230 0 1 {name=l162 lab=fastb}
C {lab_pin.sym} 120 3200 0 1 {name=l163 lab=vdd}
T {fast inverter, L=0.5 for low leakage} 190 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MFSN
L=0.5
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l164 lab=fastb}
C {lab_pin.sym} 780 3200 0 0 {name=l165 lab=fast}
C {lab_pin.sym} 820 3230 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 820 3200 0 1 {name=l167 lab=vss}
T {fast inverter, L=0.5 for low leakage} 890 3180 0 0 0.2 0.2 {}
T {----------------------------------------
bias_ok flag
----------------------------------------} 0 3450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3560 0 0 {name=MPK
L=4
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 3530 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 80 3560 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 120 3590 0 1 {name=l170 lab=kx}
C {lab_pin.sym} 120 3560 0 1 {name=l171 lab=vdd}
T {weak vbp copy, about 0.45 uA} 190 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3560 0 0 {name=MNK
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 3530 0 1 {name=l172 lab=kx}
C {lab_pin.sym} 780 3560 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 820 3590 0 1 {name=l174 lab=kr}
C {lab_pin.sym} 820 3560 0 1 {name=l175 lab=vss}
T {vbn unit degenerated by RK} 890 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3560 0 0 {name=RK
W=0.35
L=450
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 3530 0 1 {name=l176 lab=kr}
C {lab_pin.sym} 1500 3590 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1480 3560 0 0 {name=l178 lab=vss}
T {450 kohm, trips at 0.45 to 0.55 of the final current} 1590 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3720 0 0 {name=MKP
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 3690 0 1 {name=l179 lab=kx}
C {lab_pin.sym} 80 3720 0 0 {name=l180 lab=pd}
C {lab_pin.sym} 120 3750 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 120 3720 0 1 {name=l182 lab=vss}
T {flag low in power-down} 190 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3720 0 0 {name=MKS
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 3690 0 1 {name=l183 lab=kx}
C {lab_pin.sym} 780 3720 0 0 {name=l184 lab=su}
C {lab_pin.sym} 820 3750 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 820 3720 0 1 {name=l186 lab=vss}
T {flag low while the start-up kicks} 890 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3720 0 0 {name=MI1P
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 3690 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1480 3720 0 0 {name=l188 lab=kx}
C {lab_pin.sym} 1520 3750 0 1 {name=l189 lab=kb}
C {lab_pin.sym} 1520 3720 0 1 {name=l190 lab=vdd}
T {long first inverter for the slow kx edge} 1590 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3880 0 0 {name=MI1N
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 3850 0 1 {name=l191 lab=kb}
C {lab_pin.sym} 80 3880 0 0 {name=l192 lab=kx}
C {lab_pin.sym} 120 3910 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 120 3880 0 1 {name=l194 lab=vss}
T {long first inverter for the slow kx edge} 190 3860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3880 0 0 {name=MI2P
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 3850 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 780 3880 0 0 {name=l196 lab=kb}
C {lab_pin.sym} 820 3910 0 1 {name=l197 lab=bias_ok}
C {lab_pin.sym} 820 3880 0 1 {name=l198 lab=vdd}
T {output buffer, L=0.5 for low leakage} 890 3860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3880 0 0 {name=MI2N
L=0.5
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 3850 0 1 {name=l199 lab=bias_ok}
C {lab_pin.sym} 1480 3880 0 0 {name=l200 lab=kb}
C {lab_pin.sym} 1520 3910 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1520 3880 0 1 {name=l202 lab=vss}
T {output buffer, L=0.5 for low leakage} 1590 3860 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
test_out.sch         buffer of the latch input onto the test pins
============================================================} -400 -1160 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=test}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -620 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -590 0 0 {name=p8 lab=outn}
T {mode} 0 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -820 0 0 {name=M1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -850 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -790 0 1 {name=l2 lab=mission}
C {lab_pin.sym} -20 -820 0 0 {name=l3 lab=test}
C {lab_pin.sym} 20 -820 0 1 {name=l4 lab=vdd}
T {minimum size, the switch gates need no speed} 110 -830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=M2 L=0.35 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=l5 lab=mission}
C {lab_pin.sym} 20 -650 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -680 0 0 {name=l7 lab=test}
C {lab_pin.sym} 20 -680 0 1 {name=l8 lab=vss}
T {L=0.35 against leakage, off in mission mode} 110 -690 0 0 0.15 0.15 {}
T {input followers} 0 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=M3 L=1 W=80 nf=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -430 0 1 {name=l10 lab=feed_p}
C {lab_pin.sym} -20 -460 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -460 0 1 {name=l12 lab=vdd}
T {ten vbp units, 100 uA} 110 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -310 0 0 {name=M4 L=0.35 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -340 0 1 {name=l13 lab=feed_p}
C {lab_pin.sym} 20 -280 0 1 {name=l14 lab=shift_p}
C {lab_pin.sym} -20 -310 0 0 {name=l15 lab=mission}
C {lab_pin.sym} 20 -310 0 1 {name=l16 lab=vdd}
T {series switch, L=0.35 against leakage at ff_hot,
W=40 for the current source's headroom} 110 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M5 L=0.35 W=6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l17 lab=shift_p}
C {lab_pin.sym} 20 -130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 -160 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 20 -160 0 1 {name=l20 lab=shift_p}
T {lvt, body on source for a gain near 1; W=6 lifts
shift_p for the sink's headroom} 110 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -10 0 0 {name=M6 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -40 0 1 {name=l21 lab=shift_p}
C {lab_pin.sym} 20 20 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 -10 0 0 {name=l23 lab=mission}
C {lab_pin.sym} 20 -10 0 1 {name=l24 lab=vss}
T {minimum size, carries no current} 110 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -460 0 0 {name=M7 L=1 W=80 nf=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 720 -430 0 1 {name=l26 lab=feed_n}
C {lab_pin.sym} 680 -460 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 720 -460 0 1 {name=l28 lab=vdd}
T {matched to M3} 810 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -310 0 0 {name=M8 L=0.35 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -340 0 1 {name=l29 lab=feed_n}
C {lab_pin.sym} 720 -280 0 1 {name=l30 lab=shift_n}
C {lab_pin.sym} 680 -310 0 0 {name=l31 lab=mission}
C {lab_pin.sym} 720 -310 0 1 {name=l32 lab=vdd}
T {matched to M4} 810 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -160 0 0 {name=M9 L=0.35 W=6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l33 lab=shift_n}
C {lab_pin.sym} 720 -130 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 680 -160 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 720 -160 0 1 {name=l36 lab=shift_n}
T {matched to M5} 810 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -10 0 0 {name=M10 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -40 0 1 {name=l37 lab=shift_n}
C {lab_pin.sym} 720 20 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 680 -10 0 0 {name=l39 lab=mission}
C {lab_pin.sym} 720 -10 0 1 {name=l40 lab=vss}
T {matched to M6} 810 -20 0 0 0.15 0.15 {}
T {sink bias} 1400 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=M11 L=1 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1420 -430 0 1 {name=l42 lab=feed_bias}
C {lab_pin.sym} 1380 -460 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1420 -460 0 1 {name=l44 lab=vdd}
T {one vbp unit for the sink diode} 1510 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -310 0 0 {name=M12 L=0.35 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -340 0 1 {name=l45 lab=feed_bias}
C {lab_pin.sym} 1420 -280 0 1 {name=l46 lab=sink_bias}
C {lab_pin.sym} 1380 -310 0 0 {name=l47 lab=mission}
C {lab_pin.sym} 1420 -310 0 1 {name=l48 lab=vdd}
T {L=0.35 against leakage, as M4} 1510 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M13 L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l49 lab=sink_bias}
C {lab_pin.sym} 1420 -130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1380 -160 0 0 {name=l51 lab=sink_bias}
C {lab_pin.sym} 1420 -160 0 1 {name=l52 lab=vss}
T {one finger of M16, so the mirror is 1:140} 1510 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -10 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 1 {name=l53 lab=sink_bias}
C {lab_pin.sym} 1420 20 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1380 -10 0 0 {name=l55 lab=mission}
C {lab_pin.sym} 1420 -10 0 1 {name=l56 lab=vss}
T {minimum size, carries no current} 1510 -20 0 0 0.15 0.15 {}
T {output followers} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M15 L=0.25 W=80 nf=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l58 lab=outp}
C {lab_pin.sym} -20 240 0 0 {name=l59 lab=shift_p}
C {lab_pin.sym} 20 240 0 1 {name=l60 lab=vss}
T {about 14 mS for a pole with 10 pF near 200 MHz;
L=0.25 against mission-mode leakage at ff_hot} 110 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=M16 L=0.5 W=560 nf=140 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 20 420 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -20 390 0 0 {name=l63 lab=sink_bias}
C {lab_pin.sym} 20 390 0 1 {name=l64 lab=vss}
T {140 fingers of M13, 1.3 mA; L=0.5 for the mirror} 110 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=M17 L=0.15 W=10 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 20 570 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 540 0 0 {name=l67 lab=mission}
C {lab_pin.sym} 20 540 0 1 {name=l68 lab=vss}
T {W=10 holds the pin at vss against a 50 ohm drive} 110 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 240 0 0 {name=M18 L=0.25 W=80 nf=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 720 270 0 1 {name=l70 lab=outn}
C {lab_pin.sym} 680 240 0 0 {name=l71 lab=shift_n}
C {lab_pin.sym} 720 240 0 1 {name=l72 lab=vss}
T {matched to M15} 810 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 390 0 0 {name=M19 L=0.5 W=560 nf=140 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 360 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 720 420 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 680 390 0 0 {name=l75 lab=sink_bias}
C {lab_pin.sym} 720 390 0 1 {name=l76 lab=vss}
T {matched to M16} 810 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=M20 L=0.15 W=10 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 720 570 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 680 540 0 0 {name=l79 lab=mission}
C {lab_pin.sym} 720 540 0 1 {name=l80 lab=vss}
T {matched to M17} 810 530 0 0 0.15 0.15 {}

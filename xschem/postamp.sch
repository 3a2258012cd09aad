v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
postamp.sch          two-stage PMOS-input post-amplifier
============================================================} -400 -820 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vbp}
T {stage 1} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 0 {name=M1 L=1 W=160 nf=40 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -650 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -590 0 1 {name=l2 lab=tail1}
C {lab_pin.sym} 180 -620 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 220 -620 0 1 {name=l4 lab=vdd}
T {20 copies of the 10 uA unit as fingers (200 uA),
set by the 4 nV/rtHz noise} 310 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M2 L=0.25 W=700 nf=140 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=tail1}
C {lab_pin.sym} 20 -390 0 1 {name=l6 lab=mid_n}
C {lab_pin.sym} -20 -420 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=vdd}
T {gm 1.7 mS at 100 uA (gm/Id 17) for the noise.
Regular Vt and body at vdd keep the source near 1 V,
so the drain can sit near 0.7 V} 110 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 0 {name=M3 L=0.25 W=700 nf=140 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 520 -390 0 1 {name=l10 lab=mid_p}
C {lab_pin.sym} 480 -420 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 520 -420 0 1 {name=l12 lab=vdd}
T {matched to M2} 610 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 -220 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -250 0 1 {name=l13 lab=mid_n}
C {lab_pin.sym} 20 -190 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 0 -220 0 0 {name=l15 lab=vss}
T {6.7 kohm puts mid_n at 0.68 V and still
leaves 0.16 V across M2 at ss_hot} 130 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 -220 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -250 0 1 {name=l16 lab=mid_p}
C {lab_pin.sym} 520 -190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 500 -220 0 0 {name=l18 lab=vss}
T {matched to R1} 630 -230 0 0 0.15 0.15 {}
T {stage 2} 1000 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -620 0 0 {name=M4 L=1 W=32 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -650 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 -590 0 1 {name=l20 lab=tail2}
C {lab_pin.sym} 1180 -620 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1220 -620 0 1 {name=l22 lab=vdd}
T {4 copies of the unit, 40 uA} 1310 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=M5 L=0.35 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l23 lab=tail2}
C {lab_pin.sym} 1020 -390 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 980 -420 0 0 {name=l25 lab=mid_n}
C {lab_pin.sym} 1020 -420 0 1 {name=l26 lab=vdd}
T {lvt leaves the tail headroom above a 0.7 V gate.
80 um for gain and low flicker} 1110 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -420 0 0 {name=M6 L=0.35 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l27 lab=tail2}
C {lab_pin.sym} 1520 -390 0 1 {name=l28 lab=outn}
C {lab_pin.sym} 1480 -420 0 0 {name=l29 lab=mid_p}
C {lab_pin.sym} 1520 -420 0 1 {name=l30 lab=vdd}
T {matched to M5} 1610 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -220 0 0 {name=R3 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -250 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1020 -190 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1000 -220 0 0 {name=l33 lab=vss}
T {15 kohm puts the outputs at 0.27 to 0.35 V,
low enough for the PMOS latch pair} 1130 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -220 0 0 {name=R4 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -250 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 1520 -190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1500 -220 0 0 {name=l36 lab=vss}
T {matched to R3} 1630 -230 0 0 0.15 0.15 {}

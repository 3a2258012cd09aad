v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
postamp.sch          two-stage PMOS-input post-amplifier
============================================================} -400 -1020 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -680 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -650 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=vbp}
T {stage 1} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 0 {name=M1 L=1 W=176 nf=44 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -650 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -590 0 1 {name=l2 lab=tail1}
C {lab_pin.sym} 180 -620 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 220 -620 0 1 {name=l4 lab=vdd}
T {22 vbp units as fingers, the most that the power
budget leaves for noise} 310 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -420 0 0 {name=M2 L=0.25 W=700 nf=140 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=tail1}
C {lab_pin.sym} 20 -390 0 1 {name=l6 lab=mid_n}
C {lab_pin.sym} -20 -420 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=vdd}
T {hvt, body at vdd: lifts tail1 for mid_n's headroom at
ff_hot. Weak inversion for noise, width held at 0.83 pF
of Cin, since a larger load slows eq_out} 110 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -420 0 0 {name=M3 L=0.25 W=700 nf=140 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 720 -390 0 1 {name=l10 lab=mid_p}
C {lab_pin.sym} 680 -420 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 720 -420 0 1 {name=l12 lab=vdd}
T {matched to M2} 810 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 -220 0 0 {name=R1 W=2 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -250 0 1 {name=l13 lab=mid_n}
C {lab_pin.sym} 20 -190 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 0 -220 0 0 {name=l15 lab=vss}
T {5.6k, stage gain near 11; it holds over corners as
gm/Id falls with temperature while the bias raises I R} 130 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 -220 0 0 {name=R2 W=2 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -250 0 1 {name=l16 lab=mid_p}
C {lab_pin.sym} 720 -190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 700 -220 0 0 {name=l18 lab=vss}
T {matched to R1} 830 -230 0 0 0.15 0.15 {}
T {stage 2} 1200 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -620 0 0 {name=M4 L=1 W=48 nf=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -650 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 -590 0 1 {name=l20 lab=tail2}
C {lab_pin.sym} 1380 -620 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1420 -620 0 1 {name=l22 lab=vdd}
T {6 units, 60 uA} 1510 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -520 0 0 {name=R5 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -550 0 1 {name=l23 lab=tail2}
C {lab_pin.sym} 1220 -490 0 1 {name=l24 lab=deg_p}
C {lab_pin.sym} 1200 -520 0 0 {name=l25 lab=vss}
T {2.3k degeneration, linear over the 1 uA swing} 1330 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -520 0 0 {name=R6 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -550 0 1 {name=l26 lab=tail2}
C {lab_pin.sym} 1920 -490 0 1 {name=l27 lab=deg_n}
C {lab_pin.sym} 1900 -520 0 0 {name=l28 lab=vss}
T {matched to R5} 2030 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -380 0 0 {name=M5 L=0.35 W=40 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 1 {name=l29 lab=deg_p}
C {lab_pin.sym} 1220 -350 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1180 -380 0 0 {name=l31 lab=mid_n}
C {lab_pin.sym} 1220 -380 0 1 {name=l32 lab=vdd}
T {lvt, for tail2's headroom at ss_hot} 1310 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -380 0 0 {name=M6 L=0.35 W=40 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l33 lab=deg_n}
C {lab_pin.sym} 1920 -350 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 1880 -380 0 0 {name=l35 lab=mid_p}
C {lab_pin.sym} 1920 -380 0 1 {name=l36 lab=vdd}
T {matched to M5} 2010 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -220 0 0 {name=R3 W=1 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -250 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1220 -190 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1200 -220 0 0 {name=l39 lab=vss}
T {11 kohm puts the outputs at 0.27 to 0.42 V for the
PMOS latch pair. It is also the source impedance
that takes up the latch kickback} 1330 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -220 0 0 {name=R4 W=1 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -250 0 1 {name=l40 lab=outn}
C {lab_pin.sym} 1920 -190 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1900 -220 0 0 {name=l42 lab=vss}
T {matched to R3} 2030 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -520 0 0 {name=CS W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 -550 0 1 {name=l90 lab=deg_p}
C {lab_pin.sym} 1600 -490 0 1 {name=l91 lab=deg_n}
T {2.9 pF puts the zero at 12 MHz, below the equalizer pole
(17 to 27 MHz), so the chain is flat to 20 MHz and the
1 uA pulse is gone from the latch input one bit on} 1650 -530 0 0 0.15 0.15 {}
T {band limit} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 0 0 0 {name=CLP W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l92 lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l93 lab=vss}
T {100 fF with the 11k load, the second pole of the band.
More leaves the latch kick at the next rising edge} 1330 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CLN W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 1920 30 0 1 {name=l95 lab=vss}
T {matched to CLP} 2030 -10 0 0 0.15 0.15 {}

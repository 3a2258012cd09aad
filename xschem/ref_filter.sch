v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -420 0 0 0.3 0.3 {}
T {ref_filter.sch    slicing reference low-pass} -400 -380 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=eq_rep}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=settle}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RF W=0.35 L=64.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=eq_rep}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {65k, corner near 110 kHz with 20 pF} 10 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=eq_rep}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=settle}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
T {settle bypass, about 600 ohm at 40 mV; W=1 keeps its charge injection into 20 pF under 50 uV} 210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CF1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CF2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CF3 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l12 lab=ref}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CF4 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
T {4 x 5 pF MIM; linear at a 40 mV bias, unlike a MOS gate} 410 50 0 0 0.2 0.2 {}

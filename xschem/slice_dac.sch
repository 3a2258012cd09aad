v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
slice_dac.sch           offset-binary slicing current DAC into rep_in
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
unit reference
----------------------------------------} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MTL
L=10
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {tail from vbn, about 1.4 uA} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MIA
L=1
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=m}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {input pair, vbn side} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MIB
L=1
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l9 lab=o}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=s}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l12 lab=vss}
T {input pair, resistor side} 1590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=MLA
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l14 lab=m}
C {lab_pin.sym} 120 190 0 1 {name=l15 lab=m}
C {lab_pin.sym} 120 160 0 1 {name=l16 lab=vdd}
T {mirror load} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MLB
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l18 lab=m}
C {lab_pin.sym} 820 190 0 1 {name=l19 lab=o}
C {lab_pin.sym} 820 160 0 1 {name=l20 lab=vdd}
T {mirror load} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 160 0 0 {name=CO
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} 1500 130 0 1 {name=l21 lab=o}
C {lab_pin.sym} 1500 190 0 1 {name=l22 lab=vss}
T {0.2 pF dominant pole, phase margin near 75 degrees} 1590 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 320 0 0 {name=MPASS
L=1
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l23 lab=c}
C {lab_pin.sym} 80 320 0 0 {name=l24 lab=o}
C {lab_pin.sym} 120 350 0 1 {name=l25 lab=s}
C {lab_pin.sym} 120 320 0 1 {name=l26 lab=vss}
T {follower, holds s at vbn} 190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=RV
W=0.35
L=889
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 290 0 1 {name=l27 lab=s}
C {lab_pin.sym} 800 350 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 780 320 0 0 {name=l29 lab=vss}
T {vbn / RV is 0.88 uA, LSB follows the poly only} 890 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MLIM
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1480 320 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1520 350 0 1 {name=l32 lab=v3}
C {lab_pin.sym} 1520 320 0 1 {name=l33 lab=vdd}
T {half vbp unit, cuts every PMOS leg in power-down} 1590 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 480 0 0 {name=MPD
L=2
W=55.5
nf=111
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l34 lab=v3}
C {lab_pin.sym} 80 480 0 0 {name=l35 lab=c}
C {lab_pin.sym} 120 510 0 1 {name=l36 lab=c}
C {lab_pin.sym} 120 480 0 1 {name=l37 lab=vdd}
T {111 lvt units, one LSB each, lvt for headroom at ss_cold} 190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=MCOPY
L=2
W=32
nf=64
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l38 lab=v3}
C {lab_pin.sym} 780 480 0 0 {name=l39 lab=c}
C {lab_pin.sym} 820 510 0 1 {name=l40 lab=w}
C {lab_pin.sym} 820 480 0 1 {name=l41 lab=vdd}
T {64 units feed the NMOS diode} 890 460 0 0 0.2 0.2 {}
T {----------------------------------------
NMOS diode
----------------------------------------} 0 730 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MW0
L=1
W=33
nf=66
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l42 lab=w}
C {lab_pin.sym} 80 840 0 0 {name=l43 lab=w}
C {lab_pin.sym} 120 870 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 120 840 0 1 {name=l45 lab=vss}
T {NMOS diode, 66 fingers of the unit: two spare for its lower drain voltage; L=1 keeps the gate line near 0.1 us} 190 820 0 0 0.2 0.2 {}
T {----------------------------------------
sourcing units
----------------------------------------} 0 4450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 4560 0 0 {name=MSRC
L=2
W=24
nf=48
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 4530 0 1 {name=l306 lab=v3}
C {lab_pin.sym} 80 4560 0 0 {name=l307 lab=c}
C {lab_pin.sym} 120 4590 0 1 {name=l308 lab=rep_in}
C {lab_pin.sym} 120 4560 0 1 {name=l309 lab=vdd}
T {48 units, the zero at code 48} 190 4540 0 0 0.2 0.2 {}
T {----------------------------------------
sinking bits
----------------------------------------} 0 4810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4920 0 0 {name=MS0
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 4890 0 1 {name=l310 lab=rep_in}
C {lab_pin.sym} 80 4920 0 0 {name=l311 lab=slice0}
C {lab_pin.sym} 120 4950 0 1 {name=l312 lab=d0}
C {lab_pin.sym} 120 4920 0 1 {name=l313 lab=vss}
T {bit 0 switch, width scales with the bit} 190 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4920 0 0 {name=MU0_0
L=1
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 4890 0 1 {name=l314 lab=d0}
C {lab_pin.sym} 780 4920 0 0 {name=l315 lab=w}
C {lab_pin.sym} 820 4950 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 820 4920 0 1 {name=l317 lab=vss}
T {bit 0, 1 fingers of the unit} 890 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4920 0 0 {name=MS1
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 4890 0 1 {name=l318 lab=rep_in}
C {lab_pin.sym} 1480 4920 0 0 {name=l319 lab=slice1}
C {lab_pin.sym} 1520 4950 0 1 {name=l320 lab=d1}
C {lab_pin.sym} 1520 4920 0 1 {name=l321 lab=vss}
T {bit 1 switch, width scales with the bit} 1590 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5080 0 0 {name=MU1_0
L=1
W=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 5050 0 1 {name=l322 lab=d1}
C {lab_pin.sym} 80 5080 0 0 {name=l323 lab=w}
C {lab_pin.sym} 120 5110 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 120 5080 0 1 {name=l325 lab=vss}
T {bit 1, 2 fingers of the unit} 190 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5080 0 0 {name=MS2
L=0.5
W=1.68
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 5050 0 1 {name=l330 lab=rep_in}
C {lab_pin.sym} 1480 5080 0 0 {name=l331 lab=slice2}
C {lab_pin.sym} 1520 5110 0 1 {name=l332 lab=d2}
C {lab_pin.sym} 1520 5080 0 1 {name=l333 lab=vss}
T {bit 2 switch, width scales with the bit} 1590 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5240 0 0 {name=MU2_0
L=1
W=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 5210 0 1 {name=l334 lab=d2}
C {lab_pin.sym} 80 5240 0 0 {name=l335 lab=w}
C {lab_pin.sym} 120 5270 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 120 5240 0 1 {name=l337 lab=vss}
T {bit 2, 4 fingers of the unit} 190 5220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 5400 0 0 {name=MS3
L=0.5
W=3.36
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 5370 0 1 {name=l350 lab=rep_in}
C {lab_pin.sym} 780 5400 0 0 {name=l351 lab=slice3}
C {lab_pin.sym} 820 5430 0 1 {name=l352 lab=d3}
C {lab_pin.sym} 820 5400 0 1 {name=l353 lab=vss}
T {bit 3 switch, width scales with the bit} 890 5380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5400 0 0 {name=MU3_0
L=1
W=4
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 5370 0 1 {name=l354 lab=d3}
C {lab_pin.sym} 1480 5400 0 0 {name=l355 lab=w}
C {lab_pin.sym} 1520 5430 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 1520 5400 0 1 {name=l357 lab=vss}
T {bit 3, 8 fingers of the unit} 1590 5380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 5880 0 0 {name=MS4
L=0.5
W=6.72
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 5850 0 1 {name=l386 lab=rep_in}
C {lab_pin.sym} 780 5880 0 0 {name=l387 lab=slice4}
C {lab_pin.sym} 820 5910 0 1 {name=l388 lab=d4}
C {lab_pin.sym} 820 5880 0 1 {name=l389 lab=vss}
T {bit 4 switch, width scales with the bit} 890 5860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5880 0 0 {name=MU4_0
L=1
W=8
nf=16
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 5850 0 1 {name=l390 lab=d4}
C {lab_pin.sym} 1480 5880 0 0 {name=l391 lab=w}
C {lab_pin.sym} 1520 5910 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 1520 5880 0 1 {name=l393 lab=vss}
T {bit 4, 16 fingers of the unit} 1590 5860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 6840 0 0 {name=MS5
L=0.5
W=13.44
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 6810 0 1 {name=l454 lab=rep_in}
C {lab_pin.sym} 80 6840 0 0 {name=l455 lab=slice5}
C {lab_pin.sym} 120 6870 0 1 {name=l456 lab=d5}
C {lab_pin.sym} 120 6840 0 1 {name=l457 lab=vss}
T {bit 5 switch, width scales with the bit} 190 6820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 6840 0 0 {name=MU5_0
L=1
W=16
nf=32
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 6810 0 1 {name=l458 lab=d5}
C {lab_pin.sym} 780 6840 0 0 {name=l459 lab=w}
C {lab_pin.sym} 820 6870 0 1 {name=l460 lab=vss}
C {lab_pin.sym} 820 6840 0 1 {name=l461 lab=vss}
T {bit 5, 32 fingers of the unit} 890 6820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 8600 0 0 {name=MS6
L=0.5
W=26.88
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 8570 0 1 {name=l586 lab=rep_in}
C {lab_pin.sym} 80 8600 0 0 {name=l587 lab=slice6}
C {lab_pin.sym} 120 8630 0 1 {name=l588 lab=d6}
C {lab_pin.sym} 120 8600 0 1 {name=l589 lab=vss}
T {bit 6 switch, width scales with the bit} 190 8580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 8600 0 0 {name=MU6_0
L=1
W=32
nf=64
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 8570 0 1 {name=l590 lab=d6}
C {lab_pin.sym} 780 8600 0 0 {name=l591 lab=w}
C {lab_pin.sym} 820 8630 0 1 {name=l592 lab=vss}
C {lab_pin.sym} 820 8600 0 1 {name=l593 lab=vss}
T {bit 6, 64 fingers of the unit} 890 8580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 11960 0 0 {name=MS7
L=0.5
W=53.76
nf=16
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 11930 0 1 {name=l846 lab=rep_in}
C {lab_pin.sym} 1480 11960 0 0 {name=l847 lab=slice7}
C {lab_pin.sym} 1520 11990 0 1 {name=l848 lab=d7}
C {lab_pin.sym} 1520 11960 0 1 {name=l849 lab=vss}
T {bit 7 switch, width scales with the bit} 1590 11940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 12120 0 0 {name=MU7_0
L=1
W=64
nf=128
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 12090 0 1 {name=l850 lab=d7}
C {lab_pin.sym} 80 12120 0 0 {name=l851 lab=w}
C {lab_pin.sym} 120 12150 0 1 {name=l852 lab=vss}
C {lab_pin.sym} 120 12120 0 1 {name=l853 lab=vss}
T {bit 7, 128 fingers of the unit} 190 12100 0 0 0.2 0.2 {}
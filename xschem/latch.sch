v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
latch.sch            StrongARM latch, SR hold and buffer
============================================================} -400 -1220 0 0 0.25 0.25 {}
C {iopin.sym} -400 -1060 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1030 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1000 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -970 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -940 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 -910 0 0 {name=p6 lab=lat_en}
C {opin.sym} -400 -880 0 0 {name=p7 lab=dout}
T {clock gate} 0 -1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1040 0 0 {name=M1 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -1010 0 1 {name=l2 lab=clk_n}
C {lab_pin.sym} -20 -1040 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 -1040 0 1 {name=l4 lab=vdd}
T {NAND pull-up at twice the unit} 110 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1040 0 0 {name=M2 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1070 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -1010 0 1 {name=l6 lab=clk_n}
C {lab_pin.sym} 280 -1040 0 0 {name=l7 lab=lat_en}
C {lab_pin.sym} 320 -1040 0 1 {name=l8 lab=vdd}
T {matched to M1} 410 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -920 0 0 {name=M3 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -950 0 1 {name=l9 lab=clk_n}
C {lab_pin.sym} 320 -890 0 1 {name=l10 lab=gate_x}
C {lab_pin.sym} 280 -920 0 0 {name=l11 lab=lat_en}
C {lab_pin.sym} 320 -920 0 1 {name=l12 lab=vss}
T {lat_en on top, so gate_x stays low while disabled} 410 -930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=M4 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l13 lab=gate_x}
C {lab_pin.sym} 320 -770 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 -800 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 320 -800 0 1 {name=l16 lab=vss}
T {series pair at twice the unit} 410 -810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1040 0 0 {name=M5 L=0.35 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1070 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -1010 0 1 {name=l18 lab=clk_d}
C {lab_pin.sym} 680 -1040 0 0 {name=l19 lab=clk_n}
C {lab_pin.sym} 720 -1040 0 1 {name=l20 lab=vdd}
T {off while idle, so L=0.35 against leakage} 810 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -920 0 0 {name=M6 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -950 0 1 {name=l21 lab=clk_d}
C {lab_pin.sym} 720 -890 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 -920 0 0 {name=l23 lab=clk_n}
C {lab_pin.sym} 720 -920 0 1 {name=l24 lab=vss}
T {clock fall, not critical} 810 -930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1040 0 0 {name=M7 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1070 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 -1010 0 1 {name=l26 lab=clk_b}
C {lab_pin.sym} 1080 -1040 0 0 {name=l27 lab=clk_d}
C {lab_pin.sym} 1120 -1040 0 1 {name=l28 lab=vdd}
T {4 um, resets the latch at the falling clock} 1210 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -920 0 0 {name=M8 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -950 0 1 {name=l29 lab=clk_b}
C {lab_pin.sym} 1120 -890 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1080 -920 0 0 {name=l31 lab=clk_d}
C {lab_pin.sym} 1120 -920 0 1 {name=l32 lab=vss}
T {starts the decision, drives the tail
and four reset gates} 1210 -930 0 0 0.15 0.15 {}
T {StrongARM, PMOS input} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -620 0 0 {name=M9 L=0.35 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -650 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 520 -590 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 480 -620 0 0 {name=l35 lab=clk_b}
C {lab_pin.sym} 520 -620 0 1 {name=l36 lab=vdd}
T {tail for a 2 ns decision at ss_cold,
L=0.35 against leakage} 610 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M10 L=0.5 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 220 -470 0 1 {name=l38 lab=fold_p}
C {lab_pin.sym} 180 -500 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 220 -500 0 1 {name=l40 lab=vdd}
T {regular Vt for its matching. 10 um2 keeps the offset
sigma near 3 mV (3.2 mV over ten samples, latch bench,
schematic). Its channel charge is the common-mode
kickback at the falling clock, so it is no larger} 310 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M11 L=0.5 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 820 -470 0 1 {name=l42 lab=fold_n}
C {lab_pin.sym} 780 -500 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 820 -500 0 1 {name=l44 lab=vdd}
T {matched to M10} 910 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M12 L=0.35 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l45 lab=fold_p}
C {lab_pin.sym} 220 -350 0 1 {name=l46 lab=dec_n}
C {lab_pin.sym} 180 -380 0 0 {name=l47 lab=dec_p}
C {lab_pin.sym} 220 -380 0 1 {name=l48 lab=vdd}
T {lvt, so the outputs rise once the fold
nodes pass 0.5 V at ss_cold} 310 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -380 0 0 {name=M13 L=0.35 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l49 lab=fold_n}
C {lab_pin.sym} 820 -350 0 1 {name=l50 lab=dec_p}
C {lab_pin.sym} 780 -380 0 0 {name=l51 lab=dec_n}
C {lab_pin.sym} 820 -380 0 1 {name=l52 lab=vdd}
T {matched to M12} 910 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M14 L=0.3 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l53 lab=dec_n}
C {lab_pin.sym} 220 -230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 180 -260 0 0 {name=l55 lab=dec_p}
C {lab_pin.sym} 220 -260 0 1 {name=l56 lab=vss}
T {regenerative pair, L=0.3 for matching} 310 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=M15 L=0.3 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l57 lab=dec_p}
C {lab_pin.sym} 820 -230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 780 -260 0 0 {name=l59 lab=dec_n}
C {lab_pin.sym} 820 -260 0 1 {name=l60 lab=vss}
T {matched to M14} 910 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -260 0 0 {name=M16 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -290 0 1 {name=l61 lab=dec_n}
C {lab_pin.sym} -80 -230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -120 -260 0 0 {name=l63 lab=clk_b}
C {lab_pin.sym} -80 -260 0 1 {name=l64 lab=vss}
T {output reset} 10 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -260 0 0 {name=M17 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l65 lab=dec_p}
C {lab_pin.sym} 1120 -230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1080 -260 0 0 {name=l67 lab=clk_b}
C {lab_pin.sym} 1120 -260 0 1 {name=l68 lab=vss}
T {matched to M16} 1210 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -400 0 0 {name=M18 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l69 lab=fold_p}
C {lab_pin.sym} -80 -370 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -120 -400 0 0 {name=l71 lab=clk_b}
C {lab_pin.sym} -80 -400 0 1 {name=l72 lab=vss}
T {fold reset, so no charge is left
from the last decision} 10 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M19 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l73 lab=fold_n}
C {lab_pin.sym} 1120 -370 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1080 -400 0 0 {name=l75 lab=clk_b}
C {lab_pin.sym} 1120 -400 0 1 {name=l76 lab=vss}
T {matched to M18} 1210 -410 0 0 0.15 0.15 {}
T {SR hold and output} 1500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -620 0 0 {name=M20 L=0.15 W=6 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -650 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 -590 0 1 {name=l78 lab=set_b}
C {lab_pin.sym} 1480 -620 0 0 {name=l79 lab=dec_p}
C {lab_pin.sym} 1520 -620 0 1 {name=l80 lab=vdd}
T {skewed to a 1 V threshold at tt, so the losing
output barely moves set_b before it turns back} 1610 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M21 L=0.5 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l81 lab=set_b}
C {lab_pin.sym} 1520 -470 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1480 -500 0 0 {name=l83 lab=dec_p}
C {lab_pin.sym} 1520 -500 0 1 {name=l84 lab=vss}
T {weak pull-down (L=0.5) for the high threshold} 1610 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=M22 L=0.15 W=6 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1520 -330 0 1 {name=l86 lab=reset_b}
C {lab_pin.sym} 1480 -360 0 0 {name=l87 lab=dec_n}
C {lab_pin.sym} 1520 -360 0 1 {name=l88 lab=vdd}
T {matched to M20} 1610 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=M23 L=0.5 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l89 lab=reset_b}
C {lab_pin.sym} 1520 -210 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1480 -240 0 0 {name=l91 lab=dec_n}
C {lab_pin.sym} 1520 -240 0 1 {name=l92 lab=vss}
T {matched to M21} 1610 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -620 0 0 {name=M24 L=0.35 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -650 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1920 -590 0 1 {name=l94 lab=hold}
C {lab_pin.sym} 1880 -620 0 0 {name=l95 lab=set_b}
C {lab_pin.sym} 1920 -620 0 1 {name=l96 lab=vdd}
T {NAND pull-ups are L=0.35, since one
of each pair is off and would leak} 2010 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -620 0 0 {name=M25 L=0.35 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -650 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2220 -590 0 1 {name=l98 lab=hold}
C {lab_pin.sym} 2180 -620 0 0 {name=l99 lab=hold_b}
C {lab_pin.sym} 2220 -620 0 1 {name=l100 lab=vdd}
T {matched to M24} 2310 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=M26 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l101 lab=hold}
C {lab_pin.sym} 2220 -470 0 1 {name=l102 lab=sr_p}
C {lab_pin.sym} 2180 -500 0 0 {name=l103 lab=set_b}
C {lab_pin.sym} 2220 -500 0 1 {name=l104 lab=vss}
T {series pair, 1.5 um so hold_b falls
in about 0.1 ns at ss_cold} 2310 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=M27 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l105 lab=sr_p}
C {lab_pin.sym} 2220 -370 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2180 -400 0 0 {name=l107 lab=hold_b}
C {lab_pin.sym} 2220 -400 0 1 {name=l108 lab=vss}
T {matched to M26} 2310 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M28 L=0.35 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1920 -270 0 1 {name=l110 lab=hold_b}
C {lab_pin.sym} 1880 -300 0 0 {name=l111 lab=reset_b}
C {lab_pin.sym} 1920 -300 0 1 {name=l112 lab=vdd}
T {matched to M24} 2010 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=M29 L=0.35 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2220 -270 0 1 {name=l114 lab=hold_b}
C {lab_pin.sym} 2180 -300 0 0 {name=l115 lab=hold}
C {lab_pin.sym} 2220 -300 0 1 {name=l116 lab=vdd}
T {matched to M24} 2310 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -180 0 0 {name=M30 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -210 0 1 {name=l117 lab=hold_b}
C {lab_pin.sym} 2220 -150 0 1 {name=l118 lab=sr_n}
C {lab_pin.sym} 2180 -180 0 0 {name=l119 lab=reset_b}
C {lab_pin.sym} 2220 -180 0 1 {name=l120 lab=vss}
T {matched to M26} 2310 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -80 0 0 {name=M31 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=l121 lab=sr_n}
C {lab_pin.sym} 2220 -50 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2180 -80 0 0 {name=l123 lab=hold}
C {lab_pin.sym} 2220 -80 0 1 {name=l124 lab=vss}
T {matched to M26} 2310 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -420 0 0 {name=M32 L=0.35 W=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -450 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2720 -390 0 1 {name=l126 lab=dout}
C {lab_pin.sym} 2680 -420 0 0 {name=l127 lab=hold_b}
C {lab_pin.sym} 2720 -420 0 1 {name=l128 lab=vdd}
T {drives 20 fF in under 0.3 ns,
L=0.35 against leakage} 2810 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=M33 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l129 lab=dout}
C {lab_pin.sym} 2720 -270 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2680 -300 0 0 {name=l131 lab=hold_b}
C {lab_pin.sym} 2720 -300 0 1 {name=l132 lab=vss}
T {pull-down for the 20 fF load} 2810 -310 0 0 0.15 0.15 {}

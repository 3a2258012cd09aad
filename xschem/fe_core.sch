v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -420 0 0 0.3 0.3 {}
T {fe_core.sch    integrating preamplifiers and lead equalizers} -400 -380 0 0 0.3 0.3 {}
T {============================================================} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=pd_in}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=rep_in}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vb_in}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 20 0 0 {name=p14 lab=pd}
C {ipin.sym} -400 40 0 0 {name=p7 lab=eq4}
C {ipin.sym} -400 80 0 0 {name=p8 lab=eq3}
C {ipin.sym} -400 120 0 0 {name=p9 lab=eq2}
C {ipin.sym} -400 160 0 0 {name=p10 lab=eq1}
C {ipin.sym} -400 200 0 0 {name=p11 lab=eq0}
C {opin.sym} -400 240 0 0 {name=p12 lab=eq_out}
C {opin.sym} -400 280 0 0 {name=p13 lab=eq_rep}
T {code inverters} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MI4P L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=eq4}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=eqb4}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MI4N L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=eqb4}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=eq4}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MI3P L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=eq3}
C {lab_pin.sym} 220 -120 0 0 {name=l11 lab=eqb3}
C {lab_pin.sym} 220 -150 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MI3N L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l13 lab=eqb3}
C {lab_pin.sym} 180 -50 0 0 {name=l14 lab=eq3}
C {lab_pin.sym} 220 -20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -50 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MI2P L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=eq2}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=eqb2}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MI2N L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l21 lab=eqb2}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=eq2}
C {lab_pin.sym} 420 -20 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MI1P L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=eq1}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=eqb1}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MI1N L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l29 lab=eqb1}
C {lab_pin.sym} 580 -50 0 0 {name=l30 lab=eq1}
C {lab_pin.sym} 620 -20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -50 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MI0P L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -150 0 0 {name=l34 lab=eq0}
C {lab_pin.sym} 820 -120 0 0 {name=l35 lab=eqb0}
C {lab_pin.sym} 820 -150 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MI0N L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l37 lab=eqb0}
C {lab_pin.sym} 780 -50 0 0 {name=l38 lab=eq0}
C {lab_pin.sym} 820 -20 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -50 0 0 {name=l40 lab=vss}
T {main channel} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RR W=0.35 L=39.175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=pd_in}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vb_in}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=vss}
T {40k, narrow for low Ct} 10 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M1 L=0.35 W=48 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l44 lab=pre_out}
C {lab_pin.sym} 180 400 0 0 {name=l45 lab=pd_in}
C {lab_pin.sym} 220 430 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l47 lab=vss}
T {400 uA, gm/Id 12.5; lvt for flicker} 210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP L=1 W=80 nf=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l49 lab=vbpf}
C {lab_pin.sym} 420 430 0 0 {name=l50 lab=pre_out}
C {lab_pin.sym} 420 400 0 0 {name=l51 lab=vdd}
T {10 units, 100 uA} 410 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RG W=4 L=38.104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l52 lab=rg_top}
C {lab_pin.sym} 600 430 0 0 {name=l53 lab=pre_out}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=vss}
T {3.2k sets Av near 12} 610 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1 W=21.53 L=21.53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l55 lab=eq_out}
C {lab_pin.sym} 800 430 0 0 {name=l56 lab=pre_out}
T {0.94 pF puts code 14 near tau_in; bottom plate on pre_out} 810 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R1B W=1 L=69.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l57 lab=pre_out}
C {lab_pin.sym} 1000 430 0 0 {name=l58 lab=n4}
C {lab_pin.sym} 980 400 0 0 {name=l59 lab=vss}
T {23.1k, code 0 near 60% at ss_cold} 1010 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R1S4 W=1 L=104.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l60 lab=n4}
C {lab_pin.sym} 1200 430 0 0 {name=l61 lab=n3}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=S4 L=0.15 W=0.7 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=n4}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=eqb4}
C {lab_pin.sym} 1220 630 0 0 {name=l65 lab=n3}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=vss}
T {16 LSB of 2.15k} 1210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R1S3 W=1 L=51.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l67 lab=n3}
C {lab_pin.sym} 1400 430 0 0 {name=l68 lab=n2}
C {lab_pin.sym} 1380 400 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=S3 L=0.15 W=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l70 lab=n3}
C {lab_pin.sym} 1380 600 0 0 {name=l71 lab=eqb3}
C {lab_pin.sym} 1420 630 0 0 {name=l72 lab=n2}
C {lab_pin.sym} 1420 600 0 0 {name=l73 lab=vss}
T {8 LSB} 1410 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R1S2 W=1 L=25.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 1600 430 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 1580 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=S2 L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1580 600 0 0 {name=l78 lab=eqb2}
C {lab_pin.sym} 1620 630 0 0 {name=l79 lab=n1}
C {lab_pin.sym} 1620 600 0 0 {name=l80 lab=vss}
T {4 LSB} 1610 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R1S1 W=1 L=12.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l81 lab=n1}
C {lab_pin.sym} 1800 430 0 0 {name=l82 lab=n0}
C {lab_pin.sym} 1780 400 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=S1 L=0.15 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l84 lab=n1}
C {lab_pin.sym} 1780 600 0 0 {name=l85 lab=eqb1}
C {lab_pin.sym} 1820 630 0 0 {name=l86 lab=n0}
C {lab_pin.sym} 1820 600 0 0 {name=l87 lab=vss}
T {2 LSB} 1810 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R1S0 W=1 L=5.44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l88 lab=n0}
C {lab_pin.sym} 2000 430 0 0 {name=l89 lab=eq_out}
C {lab_pin.sym} 1980 400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=S0 L=0.15 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l91 lab=n0}
C {lab_pin.sym} 1980 600 0 0 {name=l92 lab=eqb0}
C {lab_pin.sym} 2020 630 0 0 {name=l93 lab=eq_out}
C {lab_pin.sym} 2020 600 0 0 {name=l94 lab=vss}
T {1 LSB; lvt switches, whose overdrive holds with their sources up to 0.6 V; S3 and S4 trimmed wide of the binary rule to keep the carries monotonic} 2010 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=R2 W=1 L=9.284 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l95 lab=eq_out}
C {lab_pin.sym} 2200 430 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l97 lab=vss}
T {3.4k} 2210 450 0 0 0.2 0.2 {}
T {replica at half scale, held dark} 0 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RRR W=0.35 L=39.175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l98 lab=rep_in}
C {lab_pin.sym} 0 1030 0 0 {name=l99 lab=vb_in}
C {lab_pin.sym} -20 1000 0 0 {name=l100 lab=vss}
T {same 40k as main} 10 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=M1R L=0.35 W=24 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l101 lab=rep_pre}
C {lab_pin.sym} 180 1000 0 0 {name=l102 lab=rep_in}
C {lab_pin.sym} 220 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l104 lab=vss}
T {half of M1} 210 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPR L=1 W=40 nf=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l106 lab=vbpf}
C {lab_pin.sym} 420 1030 0 0 {name=l107 lab=rep_pre}
C {lab_pin.sym} 420 1000 0 0 {name=l108 lab=vdd}
T {5 units} 410 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RGR W=2 L=38.104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l109 lab=rg_top_r}
C {lab_pin.sym} 600 1030 0 0 {name=l110 lab=rep_pre}
C {lab_pin.sym} 580 1000 0 0 {name=l111 lab=vss}
T {RG's length at half its width, twice RG} 610 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C1R W=15.22 L=15.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l112 lab=eq_rep}
C {lab_pin.sym} 800 1030 0 0 {name=l113 lab=rep_pre}
T {main network at half width: twice its resistance, half C1, so
rep_pre carries half the main equalizer current and its dark
level tracks pre_out over temperature} 810 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R1BR W=0.5 L=69.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l114 lab=rep_pre}
C {lab_pin.sym} 1000 1030 0 0 {name=l115 lab=n4r}
C {lab_pin.sym} 980 1000 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=R1S4R W=0.5 L=104.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l117 lab=n4r}
C {lab_pin.sym} 1200 1030 0 0 {name=l118 lab=n3r}
C {lab_pin.sym} 1180 1000 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=S4R L=0.15 W=0.7 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l120 lab=n4r}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 lab=eqb4}
C {lab_pin.sym} 1220 1230 0 0 {name=l122 lab=n3r}
C {lab_pin.sym} 1220 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=R1S3R W=0.5 L=51.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 970 0 0 {name=l124 lab=n3r}
C {lab_pin.sym} 1400 1030 0 0 {name=l125 lab=n2r}
C {lab_pin.sym} 1380 1000 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=S3R L=0.15 W=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l127 lab=n3r}
C {lab_pin.sym} 1380 1200 0 0 {name=l128 lab=eqb3}
C {lab_pin.sym} 1420 1230 0 0 {name=l129 lab=n2r}
C {lab_pin.sym} 1420 1200 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=R1S2R W=0.5 L=25.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 970 0 0 {name=l131 lab=n2r}
C {lab_pin.sym} 1600 1030 0 0 {name=l132 lab=n1r}
C {lab_pin.sym} 1580 1000 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=S2R L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l134 lab=n2r}
C {lab_pin.sym} 1580 1200 0 0 {name=l135 lab=eqb2}
C {lab_pin.sym} 1620 1230 0 0 {name=l136 lab=n1r}
C {lab_pin.sym} 1620 1200 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=R1S1R W=0.5 L=12.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 970 0 0 {name=l138 lab=n1r}
C {lab_pin.sym} 1800 1030 0 0 {name=l139 lab=n0r}
C {lab_pin.sym} 1780 1000 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=S1R L=0.15 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l141 lab=n1r}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 lab=eqb1}
C {lab_pin.sym} 1820 1230 0 0 {name=l143 lab=n0r}
C {lab_pin.sym} 1820 1200 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=R1S0R W=0.5 L=5.44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 0 {name=l145 lab=n0r}
C {lab_pin.sym} 2000 1030 0 0 {name=l146 lab=eq_rep}
C {lab_pin.sym} 1980 1000 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=S0R L=0.15 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l148 lab=n0r}
C {lab_pin.sym} 1980 1200 0 0 {name=l149 lab=eqb0}
C {lab_pin.sym} 2020 1230 0 0 {name=l150 lab=eq_rep}
C {lab_pin.sym} 2020 1200 0 0 {name=l151 lab=vss}
T {same lengths and switches} 2010 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1000 0 0 {name=R2R W=0.5 L=9.284 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 970 0 0 {name=l152 lab=eq_rep}
C {lab_pin.sym} 2200 1030 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2180 1000 0 0 {name=l154 lab=vss}
T {3.4k} 2210 1050 0 0 0.2 0.2 {}
T {load gate filter} 0 1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RB W=0.35 L=49.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l155 lab=vbp}
C {lab_pin.sym} 0 1530 0 0 {name=l156 lab=vbpf}
C {lab_pin.sym} -20 1500 0 0 {name=l157 lab=vss}
T {50k} 10 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=CB L=10 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l159 lab=vbpf}
C {lab_pin.sym} 220 1530 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l161 lab=vdd}
T {1.7 pF to vdd: load noise rolls off above 1.6 MHz, 100 ns to wake} 210 1550 0 0 0.2 0.2 {}
T {power-down cut of the gain resistors} 600 1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MSW L=0.35 W=60 nf=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l163 lab=pd}
C {lab_pin.sym} 620 1530 0 0 {name=l164 lab=rg_top}
C {lab_pin.sym} 620 1500 0 0 {name=l165 lab=vdd}
T {about 60 ohm against 3.2k; opens the 30 uA path through the equalizer in power-down; L=0.35 against leakage at 85 C} 610 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MSWR L=0.35 W=30 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l167 lab=pd}
C {lab_pin.sym} 1020 1530 0 0 {name=l168 lab=rg_top_r}
C {lab_pin.sym} 1020 1500 0 0 {name=l169 lab=vdd}
T {half of MSW for the replica} 1010 1550 0 0 0.2 0.2 {}

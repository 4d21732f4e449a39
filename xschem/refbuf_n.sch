v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=trim0}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=vrefn_in}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vrefn}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=x}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=sg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MREP L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vrefn_in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {a quarter of MFOL at a quarter of its current, so vrefn tracks vrefn_in} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MFOL L=2 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {W/L 16 at L 2 um: weak inversion at low codes, low DIBL} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MSH L=1 W=5 nf=10 mult=1 ad=0.725 as=0.87 pd=7.9 ps=9.48 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {10 fingers: K = 10 sets the loop gain, X pole stays above crossover} 500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MDX L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {one MSH finger: bounds R at X to 1/gm} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIB L=2 W=11 nf=11 mult=1 ad=1.74 as=1.74 pd=15.48 ps=15.48 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {11 fingers: follower bias sets the slew rate at x} -20 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=MIR L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 330 0 1 {name=l22 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 240 300 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 300 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {replica base: a quarter of the MFOL current at code 0} 240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MIA L=2 W=21 nf=21 mult=1 ad=3.19 as=3.19 pd=28.38 ps=28.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l25 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 540 330 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 300 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 300 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {21 fingers: 10 net, code 0 passes the calibration at tt} 500 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIB0_0 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {3 fingers a code: x slew rate grows with the code} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MSB0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l33 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 280 630 0 1 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 240 600 0 0 {name=l35 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 280 600 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MIR0_0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 930 0 1 {name=l38 sig_type=std_logic lab=ir0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 900 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {one finger: a quarter of the MFOL current a code} -20 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 900 0 0 {name=MSR0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 1 {name=l41 sig_type=std_logic lab=ir0}
C {devices/lab_pin.sym} 280 930 0 1 {name=l42 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 240 900 0 0 {name=l43 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 280 900 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MIA0_0 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l45 sig_type=std_logic lab=ia0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {14 fingers: 11 net a code, about 2.4 uA at ss_cold} -20 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MSA0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l49 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l50 sig_type=std_logic lab=ia0}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l51 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MIB1_0 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l54 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=MIB1_1 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l58 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l61 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l63 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIR1_0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l66 sig_type=std_logic lab=ir1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=MIR1_1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l70 sig_type=std_logic lab=ir1}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=MSR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l73 sig_type=std_logic lab=ir1}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l74 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l75 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MIA1_0 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l77 sig_type=std_logic lab=ia1}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 260 2100 0 0 {name=MIA1_1 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 0 1 {name=l81 sig_type=std_logic lab=ia1}
C {devices/lab_pin.sym} 280 2130 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 2100 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l85 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l86 sig_type=std_logic lab=ia1}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l87 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MIB2_0 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l90 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 2400 0 0 {name=MIB2_1 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 2430 0 1 {name=l94 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 2400 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MIB2_2 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l98 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l99 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=MIB2_3 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l102 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 2400 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=MSB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l105 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1060 2430 0 1 {name=l106 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l107 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 2400 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MIR2_0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l109 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l110 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 2700 0 0 {name=MIR2_1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2670 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 2730 0 1 {name=l114 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 240 2700 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 2700 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 2700 0 0 {name=MIR2_2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2670 0 1 {name=l117 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 2730 0 1 {name=l118 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l119 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 2700 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 2700 0 0 {name=MIR2_3 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2670 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 2730 0 1 {name=l122 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 760 2700 0 0 {name=l123 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 2700 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2700 0 0 {name=MSR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2670 0 1 {name=l125 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 1060 2730 0 1 {name=l126 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l127 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 2700 0 1 {name=l128 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MIA2_0 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l129 sig_type=std_logic lab=ia2}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l130 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l131 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 260 3000 0 0 {name=MIA2_1 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2970 0 1 {name=l133 sig_type=std_logic lab=ia2}
C {devices/lab_pin.sym} 280 3030 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 240 3000 0 0 {name=l135 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 3000 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 3000 0 0 {name=MIA2_2 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2970 0 1 {name=l137 sig_type=std_logic lab=ia2}
C {devices/lab_pin.sym} 540 3030 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l139 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 3000 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 780 3000 0 0 {name=MIA2_3 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2970 0 1 {name=l141 sig_type=std_logic lab=ia2}
C {devices/lab_pin.sym} 800 3030 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 760 3000 0 0 {name=l143 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 3000 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3000 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2970 0 1 {name=l145 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1060 3030 0 1 {name=l146 sig_type=std_logic lab=ia2}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l147 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1060 3000 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MIB3_0 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l150 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l151 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 3300 0 0 {name=MIB3_1 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3270 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 3330 0 1 {name=l154 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 240 3300 0 0 {name=l155 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 3300 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 3300 0 0 {name=MIB3_2 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3270 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l158 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l159 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 3300 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 3300 0 0 {name=MIB3_3 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3270 0 1 {name=l161 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 3330 0 1 {name=l162 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 760 3300 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 3300 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3300 0 0 {name=MIB3_4 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3270 0 1 {name=l165 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1060 3330 0 1 {name=l166 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l167 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 3300 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3300 0 0 {name=MIB3_5 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3270 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 3330 0 1 {name=l170 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1280 3300 0 0 {name=l171 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 3300 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3300 0 0 {name=MIB3_6 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3270 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 3330 0 1 {name=l174 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1540 3300 0 0 {name=l175 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 3300 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3300 0 0 {name=MIB3_7 L=2 W=3 nf=3 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3270 0 1 {name=l177 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1840 3330 0 1 {name=l178 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1800 3300 0 0 {name=l179 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1840 3300 0 1 {name=l180 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MSB3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l181 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l182 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l183 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 3820 0 0 {name=MIR3_0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3790 0 1 {name=l185 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 3850 0 1 {name=l186 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} -20 3820 0 0 {name=l187 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3820 0 1 {name=l188 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 3820 0 0 {name=MIR3_1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3790 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 3850 0 1 {name=l190 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 240 3820 0 0 {name=l191 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 3820 0 1 {name=l192 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 3820 0 0 {name=MIR3_2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3790 0 1 {name=l193 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 3850 0 1 {name=l194 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 500 3820 0 0 {name=l195 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 3820 0 1 {name=l196 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 3820 0 0 {name=MIR3_3 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3790 0 1 {name=l197 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 3850 0 1 {name=l198 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 760 3820 0 0 {name=l199 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 3820 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3820 0 0 {name=MIR3_4 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3790 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1060 3850 0 1 {name=l202 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 1020 3820 0 0 {name=l203 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 3820 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3820 0 0 {name=MIR3_5 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3790 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 3850 0 1 {name=l206 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 1280 3820 0 0 {name=l207 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 3820 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3820 0 0 {name=MIR3_6 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3790 0 1 {name=l209 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 3850 0 1 {name=l210 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 1540 3820 0 0 {name=l211 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 3820 0 1 {name=l212 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3820 0 0 {name=MIR3_7 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3790 0 1 {name=l213 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1840 3850 0 1 {name=l214 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 1800 3820 0 0 {name=l215 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1840 3820 0 1 {name=l216 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 4040 0 0 {name=MSR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4010 0 1 {name=l217 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 20 4070 0 1 {name=l218 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -20 4040 0 0 {name=l219 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 20 4040 0 1 {name=l220 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 4340 0 0 {name=MIA3_0 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4310 0 1 {name=l221 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l222 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 4340 0 0 {name=l223 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 4340 0 1 {name=l224 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 260 4340 0 0 {name=MIA3_1 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4310 0 1 {name=l225 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 280 4370 0 1 {name=l226 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 240 4340 0 0 {name=l227 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 4340 0 1 {name=l228 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 4340 0 0 {name=MIA3_2 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 4310 0 1 {name=l229 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 540 4370 0 1 {name=l230 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 4340 0 0 {name=l231 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 4340 0 1 {name=l232 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 780 4340 0 0 {name=MIA3_3 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 4310 0 1 {name=l233 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 800 4370 0 1 {name=l234 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 760 4340 0 0 {name=l235 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 4340 0 1 {name=l236 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4340 0 0 {name=MIA3_4 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 4310 0 1 {name=l237 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 1060 4370 0 1 {name=l238 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 4340 0 0 {name=l239 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 4340 0 1 {name=l240 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 4340 0 0 {name=MIA3_5 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4310 0 1 {name=l241 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 1320 4370 0 1 {name=l242 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 4340 0 0 {name=l243 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 4340 0 1 {name=l244 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4340 0 0 {name=MIA3_6 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 4310 0 1 {name=l245 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 1580 4370 0 1 {name=l246 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 4340 0 0 {name=l247 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1580 4340 0 1 {name=l248 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1820 4340 0 0 {name=MIA3_7 L=2 W=14 nf=14 mult=1 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 4310 0 1 {name=l249 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} 1840 4370 0 1 {name=l250 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 4340 0 0 {name=l251 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1840 4340 0 1 {name=l252 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 4560 0 0 {name=MSA3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l253 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l254 sig_type=std_logic lab=ia3}
C {devices/lab_pin.sym} -20 4560 0 0 {name=l255 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 20 4560 0 1 {name=l256 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 4860 0 0 {name=MNI3a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l257 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 20 4890 0 1 {name=l258 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 4860 0 0 {name=l259 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 20 4860 0 1 {name=l260 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 260 4860 0 0 {name=MPI3a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4830 0 1 {name=l261 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 4890 0 1 {name=l262 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 240 4860 0 0 {name=l263 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 280 4860 0 1 {name=l264 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 4860 0 0 {name=MNI3b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 4830 0 1 {name=l265 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 540 4890 0 1 {name=l266 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 4860 0 0 {name=l267 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 540 4860 0 1 {name=l268 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 780 4860 0 0 {name=MPI3b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 4830 0 1 {name=l269 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 4890 0 1 {name=l270 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 760 4860 0 0 {name=l271 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 800 4860 0 1 {name=l272 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4860 0 0 {name=MNI2a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 4830 0 1 {name=l273 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 4890 0 1 {name=l274 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 4860 0 0 {name=l275 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1060 4860 0 1 {name=l276 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4860 0 0 {name=MPI2a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4830 0 1 {name=l277 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 4890 0 1 {name=l278 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1280 4860 0 0 {name=l279 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1320 4860 0 1 {name=l280 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4860 0 0 {name=MNI2b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 4830 0 1 {name=l281 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1580 4890 0 1 {name=l282 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 4860 0 0 {name=l283 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1580 4860 0 1 {name=l284 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1820 4860 0 0 {name=MPI2b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 4830 0 1 {name=l285 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1840 4890 0 1 {name=l286 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1800 4860 0 0 {name=l287 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1840 4860 0 1 {name=l288 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 5080 0 0 {name=MNI1a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5050 0 1 {name=l289 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 5110 0 1 {name=l290 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 5080 0 0 {name=l291 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 20 5080 0 1 {name=l292 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 260 5080 0 0 {name=MPI1a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 5050 0 1 {name=l293 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 5110 0 1 {name=l294 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 240 5080 0 0 {name=l295 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 280 5080 0 1 {name=l296 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 5080 0 0 {name=MNI1b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 5050 0 1 {name=l297 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 540 5110 0 1 {name=l298 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 5080 0 0 {name=l299 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 540 5080 0 1 {name=l300 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 780 5080 0 0 {name=MPI1b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 5050 0 1 {name=l301 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 5110 0 1 {name=l302 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 760 5080 0 0 {name=l303 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 800 5080 0 1 {name=l304 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1040 5080 0 0 {name=MNI0a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 5050 0 1 {name=l305 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1060 5110 0 1 {name=l306 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 5080 0 0 {name=l307 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1060 5080 0 1 {name=l308 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 5080 0 0 {name=MPI0a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 5050 0 1 {name=l309 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 5110 0 1 {name=l310 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1280 5080 0 0 {name=l311 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1320 5080 0 1 {name=l312 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5080 0 0 {name=MNI0b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 5050 0 1 {name=l313 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1580 5110 0 1 {name=l314 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 5080 0 0 {name=l315 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1580 5080 0 1 {name=l316 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1820 5080 0 0 {name=MPI0b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 5050 0 1 {name=l317 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1840 5110 0 1 {name=l318 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1800 5080 0 0 {name=l319 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1840 5080 0 1 {name=l320 sig_type=std_logic lab=vdda}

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
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=vrefp_in}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vrefp}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=x}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=sg}
T {level shift and loop} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MREP L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vrefp_in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vrefp_in}
T {replica: one follower finger at a fifth of its current} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MFOL L=1 W=10 nf=5 mult=1 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vrefp}
T {five replica fingers, so vrefp tracks vrefp_in} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MSH L=0.5 W=5 nf=5 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {W 5: x stays 0.3 V under vrefp at code 15, ss_cold} 500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CVG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l13 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 780 30 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {0.8 pF holds the follower gate, so the follower acts with its full gm near crossover} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RX W=0.35 L=260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l16 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=vssa}
T {about 240 kOhm: bounds x near crossover for phase margin} 1020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CX model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l18 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
T {1.2 pF blocks DC, so x draws no code-dependent current. The overshoot after the MSB charge falls as 1/(Rx^2 Cx): 0.8 pF left -0.61 LSB at the second decision at code 1, ff_hot. A larger one slows the step from code 1 to code 0 toward the calibration fail threshold at tt.} 1280 45 0 0 0.2 0.2 {}
T {fixed bias} -20 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIB L=2 W=5 nf=5 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l20 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l23 sig_type=std_logic lab=vssa}
T {five units: follower bias, sets the slew at x} -20 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MIR L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l24 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 280 330 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 240 300 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 300 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {one unit: replica bias} 240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MND L=2 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l28 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 540 330 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 300 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {two units feed the local Ia line} 500 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=MPD L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 330 0 1 {name=l33 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 760 300 0 0 {name=l34 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 800 300 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {local diode, one Ia unit: a short line settles within a clock} 760 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MIA L=1 W=4 nf=4 mult=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l37 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l38 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l39 sig_type=std_logic lab=vdda}
T {base: code 0 regulates and fails the calibration} 1020 345 0 0 0.2 0.2 {}
T {trim: each bit switches the drains of its Ia units onto vrefp} -20 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTI3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l40 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 20 600 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MTI3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 630 0 1 {name=l45 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 240 600 0 0 {name=l46 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 280 600 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MIA3 L=1 W=80 nf=80 mult=1 ad=11.6 as=11.89 pd=103.2 ps=105.78 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 630 0 1 {name=l49 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 500 600 0 0 {name=l50 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 540 600 0 1 {name=l51 sig_type=std_logic lab=vdda}
T {80 Ia units} 500 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MSW3 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l52 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 800 630 0 1 {name=l53 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 760 600 0 0 {name=l54 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 800 600 0 1 {name=l55 sig_type=std_logic lab=vdda}
T {drain switch: the gates of the Ia units stay on vbpa, so a code change moves no gate charge} 760 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MTI2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l56 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MTI2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l61 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MIA2 L=1 W=40 nf=40 mult=1 ad=5.8 as=6.09 pd=51.6 ps=54.18 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l65 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l66 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {40 Ia units} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MSW2 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l68 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l69 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l70 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTI1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l72 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 260 900 0 0 {name=MTI1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 930 0 1 {name=l77 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 240 900 0 0 {name=l78 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 280 900 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MIA1 L=1 W=20 nf=20 mult=1 ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 930 0 1 {name=l81 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 900 0 0 {name=l82 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 540 900 0 1 {name=l83 sig_type=std_logic lab=vdda}
T {20 Ia units} 500 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=MSW1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=l84 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 800 930 0 1 {name=l85 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 760 900 0 0 {name=l86 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 800 900 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MTI0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l88 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l90 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MTI0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l93 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l94 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=MIA0 L=1 W=10 nf=10 mult=1 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l97 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l98 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l99 sig_type=std_logic lab=vdda}
T {10 Ia units: ten a code, about 5.6 uA net at tt} 1540 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 900 0 0 {name=MSW0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l100 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1840 930 0 1 {name=l101 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l102 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1840 900 0 1 {name=l103 sig_type=std_logic lab=vdda}
T {low codes: node X resistor} -20 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RXL W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l104 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l105 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l106 sig_type=std_logic lab=vssa}
T {about 185 kOhm more at codes 0 and 1, where the shunt current is lowest. At 720 kOhm code 1 rang into the second decision (0.63 LSB at ss_cold, extracted) with 43 degrees of margin.} -20 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1200 0 0 {name=MXS1 L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l107 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l108 sig_type=std_logic lab=xs1}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l109 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=MXS2 L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l111 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l112 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l113 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l114 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1200 0 0 {name=MXS3 L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l115 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l116 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l117 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {bypass from code 2 up, any of trim1 to trim3; the trim1 one through RXM} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=RXM W=0.35 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l119 sig_type=std_logic lab=xs1}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l120 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l121 sig_type=std_logic lab=vssa}
T {about 180 kOhm in series with the trim1 bypass, so codes 2 and 3 keep about 90 kOhm of RXL in parallel with it. Fully bypassed, code 2 overshot to -0.59 LSB at the second decision at ff_hot; with all of RXL in at codes 2 and 3 the margin fell to 41 degrees at code 3, ss_cold (refbuf_n).} 1020 1245 0 0 0.2 0.2 {}

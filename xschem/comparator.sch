v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=clkc}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MCP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l6 lab=clkc}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 180 0 0 1 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MCP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 180 -120 0 1 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=M0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 730 500 0 1 {name=l18 lab=clk}
C {devices/lab_pin.sym} 770 530 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 770 500 0 0 {name=l20 lab=vssa}
T {W 0.5 um L 0.5 um: tail saturates, so the pair sits near weak inversion} 810 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 620 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 650 0 0 {name=l121 lab=tail}
C {devices/lab_pin.sym} 930 620 0 1 {name=l122 lab=clk}
C {devices/lab_pin.sym} 970 590 0 0 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 970 620 0 0 {name=l124 lab=vdda}
T {W 1 um: holds the tail at vdda in reset, so the pair is off and its gate charge depends on the input alone. A floating tail crept up through the pair between strobes and moved the second decision by up to 0.2 LSB at code 1.} 1010 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=M1 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l21 lab=di1}
C {devices/lab_pin.sym} 580 380 0 1 {name=l22 lab=inp}
C {devices/lab_pin.sym} 620 410 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 620 380 0 0 {name=l24 lab=vssa}
T {W 16 um L 0.5 um: noise 0.30 mV rms at ff_hot, offset sigma 2 mV} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=M2 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 0 {name=l25 lab=di2}
C {devices/lab_pin.sym} 880 380 0 1 {name=l26 lab=inn}
C {devices/lab_pin.sym} 920 410 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 920 380 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=o1}
C {devices/lab_pin.sym} 580 260 0 1 {name=l30 lab=o2}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 lab=di1}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 lab=o2}
C {devices/lab_pin.sym} 880 260 0 1 {name=l34 lab=o1}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 lab=di2}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=o1}
C {devices/lab_pin.sym} 580 140 0 1 {name=l38 lab=o2}
C {devices/lab_pin.sym} 620 110 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 620 140 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 140 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l41 lab=o2}
C {devices/lab_pin.sym} 880 140 0 1 {name=l42 lab=o1}
C {devices/lab_pin.sym} 920 110 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 920 140 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l45 lab=o1}
C {devices/lab_pin.sym} 380 140 0 1 {name=l46 lab=clk}
C {devices/lab_pin.sym} 420 110 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 420 140 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l49 lab=o2}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l53 lab=di1}
C {devices/lab_pin.sym} 380 300 0 1 {name=l54 lab=clk}
C {devices/lab_pin.sym} 420 270 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 420 300 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l57 lab=di2}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 460 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 430 3 0 {name=l61 lab=di1}
C {devices/lab_pin.sym} 500 490 1 0 {name=l62 lab=vssa}
T {20 fF: stretches the integration to cut thermal noise} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 460 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 430 3 0 {name=l63 lab=di2}
C {devices/lab_pin.sym} 1050 490 1 0 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l65 lab=set}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l66 lab=o1}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l69 lab=set}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=l70 lab=o1}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l73 lab=rst}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l74 lab=o2}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l75 lab=vssa}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l76 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 180 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l77 lab=rst}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l78 lab=o2}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l82 lab=rst}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1730 0 0 1 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l89 lab=nq}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l90 lab=rst}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l94 lab=qb}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l95 lab=nq}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l98 lab=set}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1730 300 0 1 {name=l102 lab=q}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 180 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l105 lab=nqb}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l106 lab=set}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1750 180 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 210 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 1730 180 0 1 {name=l110 lab=q}
C {devices/lab_pin.sym} 1770 150 0 0 {name=l111 lab=nqb}
C {devices/lab_pin.sym} 1770 180 0 0 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l113 lab=cmp}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l114 lab=qb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 180 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 0 {name=l117 lab=cmp}
C {devices/lab_pin.sym} 1980 180 0 1 {name=l118 lab=qb}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l120 lab=vdda}
T {--------------------------------------------------------------
comparator.sch   StrongARM comparator with SR output latch
--------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=clkc}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=cmp}

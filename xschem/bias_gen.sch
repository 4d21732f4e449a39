v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIena L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPIena L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNIenb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=en_buf}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPIenb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=en_buf}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 260 300 0 0 {name=R1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 270 0 1 {name=l21 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 260 330 0 1 {name=l22 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 240 300 0 0 {name=l23 sig_type=std_logic lab=vssa}
T {8 x 0.53 MOhm: about 0.28 uA at tt} 240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R2 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l24 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l25 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 300 0 0 {name=R3 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 270 0 1 {name=l27 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 330 0 1 {name=l28 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 760 300 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=R4 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l30 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l31 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=R5 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l33 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l34 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=R6 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l36 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l37 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1820 300 0 0 {name=R7 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l39 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l40 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l41 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R8 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l42 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 0 550 0 1 {name=l43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MN0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 850 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 820 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 820 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {W 1, L 2 um: the finger of every unit source} -20 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 820 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 790 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 850 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 240 820 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 820 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 520 820 0 0 {name=MP0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 790 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 850 0 1 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 820 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 820 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 820 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 790 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 850 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 760 820 0 0 {name=l59 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 800 820 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1040 820 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 790 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l63 sig_type=std_logic lab=en_buf}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l64 sig_type=std_logic lab=vdda}

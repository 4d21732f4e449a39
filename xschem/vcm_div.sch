v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vssa}
T {about 0.4 uA at tt} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RP2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l4 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RP3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l8 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RP4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l10 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RN1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 260 300 0 0 {name=RN2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 270 0 1 {name=l16 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} 260 330 0 1 {name=l17 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 240 300 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=RN3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l19 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 520 330 0 1 {name=l20 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 500 300 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 300 0 0 {name=RN4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 270 0 1 {name=l22 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 780 330 0 1 {name=l23 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 760 300 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 630 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {8 x 1.26 pF} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 260 630 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 630 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 630 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 600 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l40 sig_type=std_logic lab=vssa}

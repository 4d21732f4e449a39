v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: self-biased VGS/R current reference with start-up} -420 -280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=vbp}
T {Core: MN2 holds VGS of MN1 across R, so I = VGS/R (about 0.14 uA at tt)} -20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {W 8, L 2: weak inversion, VGS rises faster than R at ss_cold} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2 L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 760 0 0 0 {name=l7 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 800 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {copy of MN1: follower onto R} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MP1 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l10 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {W 40, L 1: VSG 0.98 V at ss_cold leaves 0.17 V across MN2} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MP2 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {copy of MP1} 2320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 0 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {0.8 pF on ngate, bottom plate on vssa: phase margin 77 deg} 3100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l19 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 0 330 0 1 {name=l20 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=vssa}
T {8 x 0.41 MOhm: 0.28 uA unit current at tt} -20 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 300 0 0 {name=R2 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 270 0 1 {name=l22 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 260 330 0 1 {name=l23 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 240 300 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R3 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 520 330 0 1 {name=l26 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 500 300 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 300 0 0 {name=R4 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 270 0 1 {name=l28 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 780 330 0 1 {name=l29 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=R5 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l31 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l32 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=R6 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l34 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l35 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=R7 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l37 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l38 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1820 300 0 0 {name=R8 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l40 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l42 sig_type=std_logic lab=vssa}
T {Outputs: each diode is exactly the unit finger of the buffers} -20 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 630 0 1 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {two MP2: 0.28 uA at tt} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MN0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 630 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 760 600 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 600 0 1 {name=l50 sig_type=std_logic lab=vssa}
T {W 1, L 2: the unit finger on vbn} 760 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MN3 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l51 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {unit finger: copies the vbn current} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 600 0 0 {name=MP0 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {W 1, L 2: the unit finger on vbp} 2320 645 0 0 0.2 0.2 {}
T {Start-up: pulls pgate down while ngate is low and the core is off} -20 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPSE L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 930 0 1 {name=l60 sig_type=std_logic lab=start_sw}
C {devices/lab_pin.sym} -20 900 0 0 {name=l61 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 900 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {cuts the start-up branch while disabled} -20 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=MPSU L=15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=l63 sig_type=std_logic lab=start_sw}
C {devices/lab_pin.sym} 800 930 0 1 {name=l64 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 760 900 0 0 {name=l65 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 800 900 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {L 15: 0.25 nA at tt and 38 nA at ff_hot once running} 760 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MNSD L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l67 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l69 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {copy of MN1: holds start low once current flows in R} 1540 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 900 0 0 {name=MNSR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 870 0 1 {name=l71 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2360 930 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l73 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2360 900 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {holds start low while disabled} 2320 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 900 0 0 {name=MNST L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 870 0 1 {name=l75 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3140 930 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3100 900 0 0 {name=l77 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3140 900 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {L 10: a gentle kick, so the core does not overshoot into cut-off} 3100 945 0 0 0.2 0.2 {}
T {Enable: en low leaves no current, vbn at vssa and vbp at vdda} -20 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNI L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l81 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {L 1: inverter leakage under 0.1 nA at ff_hot} -20 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MPI L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l84 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l85 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {L 1, as MNI} 760 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MNXD L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l87 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l89 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {L 0.5: low leakage into ngate} 1540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1200 0 0 {name=MPPD L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=l92 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l93 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l94 sig_type=std_logic lab=vdda}
T {L 0.5: low leakage into pgate} 2320 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1200 0 0 {name=MNVN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 1170 0 1 {name=l95 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3140 1230 0 1 {name=l96 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3100 1200 0 0 {name=l97 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3140 1200 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {L 0.5: low leakage from vbn} 3100 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1200 0 0 {name=MPVP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1170 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3920 1230 0 1 {name=l100 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3880 1200 0 0 {name=l101 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3920 1200 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {L 0.5: low leakage into vbp} 3880 1245 0 0 0.2 0.2 {}

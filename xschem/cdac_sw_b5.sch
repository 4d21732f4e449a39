v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vrefn}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=dn}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=bot}
T {cdac_sw_b5: bottom-plate switch of 32 units and below} -420 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l21 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {vcm_on = up NOR dn} -40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l27 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l29 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l30 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l35 sig_type=std_logic lab=up_gate_b}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l38 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l39 sig_type=std_logic lab=up_gate_b}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 sig_type=std_logic lab=up_gate_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l45 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 380 100 0 0 {name=l46 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 420 130 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 100 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {up_gate_b = up NAND vcm_off} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l50 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l51 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l53 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l54 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l58 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l59 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l61 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l62 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l63 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l69 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 780 100 0 0 {name=l70 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 820 130 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 820 100 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {dn_gate = dn AND vcm_off} 760 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M17 L=0.35 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l73 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l74 sig_type=std_logic lab=up_gate_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l75 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 20 300 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {LVT W 1.4 um: an eighth of the b8 switch for 32 units} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l77 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -20 500 0 0 {name=l78 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 20 530 0 1 {name=l79 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 20 500 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {LVT W 0.42 um: minimum width, settles faster than b8} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l81 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 480 300 0 0 {name=l82 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 520 330 0 1 {name=l83 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 300 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=M20 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 500 0 0 {name=l86 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 520 530 0 1 {name=l87 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 520 500 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {Transmission gate, because an NMOS alone is} 560 260 0 0 0.2 0.2 {}
T {too weak at vcm = 0.8 V at ss_cold} 560 280 0 0 0.2 0.2 {}
T {LVT switches throughout: a standard PMOS would need} -420 620 0 0 0.2 0.2 {}
T {about 28 um for 1 kOhm from vrefp at ss_cold} -420 640 0 0 0.2 0.2 {}

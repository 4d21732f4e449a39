v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=smp_b}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=smp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=smp_b}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l6 lab=smp}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=smp_d}
C {devices/lab_pin.sym} 180 0 0 1 {name=l10 lab=smp_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l13 lab=smp_d}
C {devices/lab_pin.sym} 180 -120 0 1 {name=l14 lab=smp_b}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=cal_b}
C {devices/lab_pin.sym} -20 300 0 1 {name=l18 lab=smp_cal}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l21 lab=cal_b}
C {devices/lab_pin.sym} -20 180 0 1 {name=l22 lab=smp_cal}
C {devices/lab_pin.sym} 20 150 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 20 180 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=cal_d}
C {devices/lab_pin.sym} 180 300 0 1 {name=l26 lab=cal_b}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l29 lab=cal_d}
C {devices/lab_pin.sym} 180 180 0 1 {name=l30 lab=cal_b}
C {devices/lab_pin.sym} 220 150 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 220 180 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 580 0 0 1 {name=l34 lab=smp_d}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vssa}
T {LVT W 4 um: with M10, 2.2 kOhm worst at ss_cold (vin 0.95 V)} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -160 0 0 {name=M10 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l38 lab=smp_b}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l39 lab=top}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l40 lab=vdda}
T {LVT at its minimum L of 0.35 um} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 580 300 0 1 {name=l42 lab=cal_d}
C {devices/lab_pin.sym} 620 330 0 0 {name=l43 lab=top}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 140 0 0 {name=M12 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT half of the input gate: 2.3 kOhm to vcm at ss_cold, tracking only vcm} 660 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 580 140 0 1 {name=l46 lab=cal_b}
C {devices/lab_pin.sym} 620 110 0 0 {name=l47 lab=top}
C {devices/lab_pin.sym} 620 140 0 0 {name=l48 lab=vdda}
T {--------------------------------------------------------------
sample_sw.sch   Top-plate sampling and calibration switch
--------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=top}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=smp}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=smp_cal}

*------------------------------------------------------------------------------
* refnet.spice   Reference buffers, decoupling and MSB switches
*------------------------------------------------------------------------------
* Each buffer brings out its follower drain (x) and its shunt gate (sg) as
* separate ports. The level above joins them, and the stability testbench
* opens the loop there.
.subckt refnet vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefn_in
+ vcm swp8 swn8 vrefp vrefn botp8 botn8 xp sgp xn sgn

* decoupling unit, side in um (16 units a rail, 2 fF/um2 on (side + 0.15)^2)
.param cdec_side = 24.85

* buffers
Xbufp vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefp xp sgp refbuf_p
Xbufn vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefn_in vrefn xn sgn refbuf_n

* MSB bottom-plate switches, P side then N side
Xswp vdda vssa vrefp vcm vrefn swp8 swn8 botp8 cdac_sw_b8
Xswn vdda vssa vrefp vcm vrefn swn8 swp8 botn8 cdac_sw_b8

* vrefp decoupling
XCP1  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP2  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP3  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP4  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP5  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP6  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP7  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP8  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP9  vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP10 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP11 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP12 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP13 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP14 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP15 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCP16 vrefp vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1

* vrefn decoupling
XCN1  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN2  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN3  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN4  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN5  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN6  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN7  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN8  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN9  vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN10 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN11 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN12 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN13 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN14 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN15 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1
XCN16 vrefn vssa sky130_fd_pr__cap_mim_m3_1 W={cdec_side} L={cdec_side} MF=1 m=1

.ends refnet

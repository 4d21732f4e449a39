* refbuf_loop  Loop gain of both reference buffers at codes 0, 7 and 15

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------

VDD   vdda      0 {vdd}
VHI   hi        0 {vdd}
VLO   lo        0 0
VRP   vrefp_src 0 1.2
VRN   vrefn_src 0 0.4
VINJ  inj       0 dc 0 ac 1

*------------------------------------------------------------------------------
* one network per loop and code
*------------------------------------------------------------------------------
* Each loop is opened at its shunt gate (sg). The 1 TH choke closes it at DC,
* and the 1 F capacitor injects the test signal. A copy of the shunt device
* keeps its gate capacitance on the follower drain (x). Its drain sits on its
* own source at the rail voltage, so that source also reads the shunt current.
* A 0.18 uA current source stands in for the average CDAC current. Each
* network has its own bias generator and divider.

* vrefp buffer, code 0
XBp0 vdda 0 hi vbn_p0 vbp_p0 bias_gen
XDp0 vrefp_p0 vrefn_p0 vcm_p0 0 vcm_div
Xp0 vdda 0 vbn_p0 vbp_p0 lo lo lo lo rpin_p0 rnin_p0
+ vcm_p0 lo lo vrefp_p0 vrefn_p0 botp_p0 botn_p0
+ x_p0 sg_p0 xn_p0 xn_p0 refnet
RPIN_p0 vrefp_src rpin_p0 1k
RNIN_p0 vrefn_src rnin_p0 1k
IDAC_p0 vrefp_p0 vrefn_p0 0.18u
LBRK_p0 x_p0 sg_p0 1T
CINJ_p0 sg_p0 inj 1
VSH_p0 dsh_p0 0 1.2
XSH_p0 dsh_p0 x_p0 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5
+ ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* vrefp buffer, code 7
XBp7 vdda 0 hi vbn_p7 vbp_p7 bias_gen
XDp7 vrefp_p7 vrefn_p7 vcm_p7 0 vcm_div
Xp7 vdda 0 vbn_p7 vbp_p7 lo hi hi hi rpin_p7 rnin_p7
+ vcm_p7 lo lo vrefp_p7 vrefn_p7 botp_p7 botn_p7
+ x_p7 sg_p7 xn_p7 xn_p7 refnet
RPIN_p7 vrefp_src rpin_p7 1k
RNIN_p7 vrefn_src rnin_p7 1k
IDAC_p7 vrefp_p7 vrefn_p7 0.18u
LBRK_p7 x_p7 sg_p7 1T
CINJ_p7 sg_p7 inj 1
VSH_p7 dsh_p7 0 1.2
XSH_p7 dsh_p7 x_p7 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5
+ ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* vrefp buffer, code 15
XBp15 vdda 0 hi vbn_p15 vbp_p15 bias_gen
XDp15 vrefp_p15 vrefn_p15 vcm_p15 0 vcm_div
Xp15 vdda 0 vbn_p15 vbp_p15 hi hi hi hi rpin_p15 rnin_p15
+ vcm_p15 lo lo vrefp_p15 vrefn_p15 botp_p15 botn_p15
+ x_p15 sg_p15 xn_p15 xn_p15 refnet
RPIN_p15 vrefp_src rpin_p15 1k
RNIN_p15 vrefn_src rnin_p15 1k
IDAC_p15 vrefp_p15 vrefn_p15 0.18u
LBRK_p15 x_p15 sg_p15 1T
CINJ_p15 sg_p15 inj 1
VSH_p15 dsh_p15 0 1.2
XSH_p15 dsh_p15 x_p15 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5
+ ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* vrefn buffer, code 0
XBn0 vdda 0 hi vbn_n0 vbp_n0 bias_gen
XDn0 vrefp_n0 vrefn_n0 vcm_n0 0 vcm_div
Xn0 vdda 0 vbn_n0 vbp_n0 lo lo lo lo rpin_n0 rnin_n0
+ vcm_n0 lo lo vrefp_n0 vrefn_n0 botp_n0 botn_n0
+ xp_n0 xp_n0 x_n0 sg_n0 refnet
RPIN_n0 vrefp_src rpin_n0 1k
RNIN_n0 vrefn_src rnin_n0 1k
IDAC_n0 vrefp_n0 vrefn_n0 0.18u
LBRK_n0 x_n0 sg_n0 1T
CINJ_n0 sg_n0 inj 1
VSH_n0 dsh_n0 0 0.4
XSH_n0 dsh_n0 x_n0 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* vrefn buffer, code 7
XBn7 vdda 0 hi vbn_n7 vbp_n7 bias_gen
XDn7 vrefp_n7 vrefn_n7 vcm_n7 0 vcm_div
Xn7 vdda 0 vbn_n7 vbp_n7 lo hi hi hi rpin_n7 rnin_n7
+ vcm_n7 lo lo vrefp_n7 vrefn_n7 botp_n7 botn_n7
+ xp_n7 xp_n7 x_n7 sg_n7 refnet
RPIN_n7 vrefp_src rpin_n7 1k
RNIN_n7 vrefn_src rnin_n7 1k
IDAC_n7 vrefp_n7 vrefn_n7 0.18u
LBRK_n7 x_n7 sg_n7 1T
CINJ_n7 sg_n7 inj 1
VSH_n7 dsh_n7 0 0.4
XSH_n7 dsh_n7 x_n7 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* vrefn buffer, code 15
XBn15 vdda 0 hi vbn_n15 vbp_n15 bias_gen
XDn15 vrefp_n15 vrefn_n15 vcm_n15 0 vcm_div
Xn15 vdda 0 vbn_n15 vbp_n15 hi hi hi hi rpin_n15 rnin_n15
+ vcm_n15 lo lo vrefp_n15 vrefn_n15 botp_n15 botn_n15
+ xp_n15 xp_n15 x_n15 sg_n15 refnet
RPIN_n15 vrefp_src rpin_n15 1k
RNIN_n15 vrefn_src rnin_n15 1k
IDAC_n15 vrefp_n15 vrefn_n15 0.18u
LBRK_n15 x_n15 sg_n15 1T
CINJ_n15 sg_n15 inj 1
VSH_n15 dsh_n15 0 0.4
XSH_n15 dsh_n15 x_n15 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1

* shunt current at code 0 and rail errors
op
let shunt_ua_p = -i(VSH_p0) * 1e6
let shunt_ua_n = i(VSH_n0) * 1e6
echo "shunt_ua_p = $&shunt_ua_p"
echo "shunt_ua_n = $&shunt_ua_n"
foreach code 0 7 15
  let err = (v(vrefp_p$code) - v(rpin_p$code)) * 1e3
  echo "vrefp_err_mv = $&err"
end
foreach code 0 7 15
  let err = (v(vrefn_n$code) - v(rnin_n$code)) * 1e3
  echo "vrefn_err_mv = $&err"
end

* loop gain
* Each result is preset to an impossible value because a failed meas keeps
* the old one. meas output is discarded so that only figures are printed.
ac dec 20 1 1g
let failed = 0
foreach net p0 p7 p15 n0 n7 n15
  let loop = -v(x_$net) / v(sg_$net)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let ugf = -1
  let phase = 1
  meas ac ugf when loop_db=0 fall=last > /dev/null
  meas ac phase find loop_deg at=$&ugf > /dev/null
  * The continuous phase can start a whole turn away, so it is folded
  * into (-360, 0] before the margin is taken.
  let folded = phase - 360 * floor(phase / 360)
  if folded > 0
    let folded = folded - 360
  end
  if ugf > 0 & loop_db[0] > 0
    let pm = 180 + folded
    let ugf_khz = ugf / 1e3
    echo "pm_deg = $&pm"
    echo "ugf_khz = $&ugf_khz"
  else
    echo "error: no loop crossover in network $net"
    let failed = 1
  end
end

if failed > 0
  quit 1
end
.endc
.end

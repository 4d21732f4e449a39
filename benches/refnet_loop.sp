* refnet_loop  Loop gain of both reference buffers of the drawn refnet

* refnet is the extracted layout, supplied by the sign-off run. The bias
* generator and the divider are not drawn, so their schematics are read here.
.include $ROOT/build/xschem/bias_gen.spice
.include $ROOT/build/xschem/vcm_div.spice

*------------------------------------------------------------------------------
* supplies, references and trim code
*------------------------------------------------------------------------------
VDD   vdda      0 {vdd}
VHI   hi        0 {vdd}
VLO   lo        0 0
VRP   vrefp_src 0 1.2
VRN   vrefn_src 0 0.4
VINJ  inj       0 dc 0 ac 1
VT3   trim3     0 0
VT2   trim2     0 0
VT1   trim1     0 0
VT0   trim0     0 0

*------------------------------------------------------------------------------
* one network per loop
*------------------------------------------------------------------------------
* Each loop is opened at its shunt gate (sg). The 1 TH choke closes it at DC,
* and the 1 F capacitor injects the test signal. A copy of the shunt device
* keeps its gate capacitance on the follower drain (x). Its drain sits on its
* own source at the rail voltage, so that source also reads the shunt current.
* A 0.18 uA current source stands in for the average CDAC current. Each
* network has its own bias generator and divider.

* vrefp buffer
XBp vdda 0 hi vbn_p vbp_p bias_gen
XDp vrefp_p vrefn_p vcm_p 0 vcm_div
Xp vdda 0 vbn_p vbp_p trim3 trim2 trim1 trim0 rpin_p rnin_p
+ vcm_p lo lo vrefp_p vrefn_p botp_p botn_p
+ x_p sg_p xn_p xn_p refnet
RPIN_p vrefp_src rpin_p 1k
RNIN_p vrefn_src rnin_p 1k
IDAC_p vrefp_p vrefn_p 0.18u
LBRK_p x_p sg_p 1T
CINJ_p sg_p inj 1
VSH_p dsh_p 0 1.2
XSH_p dsh_p x_p 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5
+ ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* vrefn buffer
XBn vdda 0 hi vbn_n vbp_n bias_gen
XDn vrefp_n vrefn_n vcm_n 0 vcm_div
Xn vdda 0 vbn_n vbp_n trim3 trim2 trim1 trim0 rpin_n rnin_n
+ vcm_n lo lo vrefp_n vrefn_n botp_n botn_n
+ xp_n xp_n x_n sg_n refnet
RPIN_n vrefp_src rpin_n 1k
RNIN_n vrefn_src rnin_n 1k
IDAC_n vrefp_n vrefn_n 0.18u
LBRK_n x_n sg_n 1T
CINJ_n sg_n inj 1
VSH_n dsh_n 0 0.4
XSH_n dsh_n x_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
let high = @vhi[dc]
let failed = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * trim code
  let c = $code
  let b3 = high*(floor(c/8) - 2*floor(c/16))
  let b2 = high*(floor(c/4) - 2*floor(c/8))
  let b1 = high*(floor(c/2) - 2*floor(c/4))
  let b0 = high*(c - 2*floor(c/2))
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0

  * shunt current and rail errors
  op
  let shunt_ua_p = -i(VSH_p) * 1e6
  let shunt_ua_n = i(VSH_n) * 1e6
  let err_p = (v(vrefp_p) - v(rpin_p)) * 1e3
  let err_n = (v(vrefn_n) - v(rnin_n)) * 1e3
  echo "code $code: shunt $&shunt_ua_p uA and $&shunt_ua_n uA, rail error $&err_p mV and $&err_n mV"
  if c = 0
    echo "shunt_ua_p = $&shunt_ua_p"
    echo "shunt_ua_n = $&shunt_ua_n"
  end
  echo "vrefp_err_mv = $&err_p"
  echo "vrefn_err_mv = $&err_n"

  * loop gain
  * Each result is preset to an impossible value because a failed meas keeps
  * the old one. meas output is discarded so that only figures are printed.
  ac dec 20 1 1g
  foreach net p n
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
      echo "code $code, loop $net: $&pm degrees at $&ugf_khz kHz"
      echo "pm_deg = $&pm"
      echo "ugf_khz = $&ugf_khz"
    else
      echo "error: no loop crossover in loop $net at code $code"
      let failed = 1
    end
  end
  destroy all
end

if failed > 0
  quit 1
end
.endc
.end

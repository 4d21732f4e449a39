* startup  Start-up of the reference network from every node at zero


*------------------------------------------------------------------------------
* timing
*------------------------------------------------------------------------------
* t_reset is the enable-to-reset time that the datasheet states, counted from
* the rising edge of en. The span settles in under 6 us at every corner, and
* 50 us also covers the divider, whose vcm needs up to 43 us (ss_cold).
.param t_en    = 2u
.param t_reset = 50u
.param t_late  = 300u
.param t_final = 400u

.csparam t_en    = {t_en}
.csparam t_reset = {t_reset}
.csparam t_late  = {t_late}
.csparam t_final = {t_final}

*------------------------------------------------------------------------------
* supplies and references, stepped from zero in 1 ns
*------------------------------------------------------------------------------
VDD       vdda      0 PWL(0 0 1n {vdd})
VHI       hi        0 PWL(0 0 1n {vdd})
VLO       lo        0 0
Vrefp_src vrefp_src 0 PWL(0 0 1n 1.2)
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 PWL(0 0 1n 0.4)
Rrefn_src vrefn_src vrefn_in 100
Ven_src   en_src    0 PWL(0 0 {t_en} 0 {t_en + 1n} {vdd})
Ren_src   en_src    en 1k

*------------------------------------------------------------------------------
* reference network at the top code, MSB plates at vcm
*------------------------------------------------------------------------------
Xbias vdda 0 en vbn vbp bias_gen
Xdiv  vrefp vrefn vcm 0 vcm_div
Xref  vdda 0 vbn vbp hi hi hi hi vrefp_in vrefn_in
+ vcm lo lo vrefp vrefn botp8 botn8 xp xp xn xn refnet

* unit finger on vbn, read through a 0 V source
Vunit vdda unit_drain 0
Xunit unit_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* Gear integration, because trapezoidal ringing shows on the current of Vunit.
.options method=gear
.tran 10n {t_final} 0 100n uic

.control
set num_threads=1
save v(vrefp) v(vrefn) v(vcm) i(Vunit)
run

let span = v(vrefp) - v(vrefn)
let unit = i(Vunit)
let t_release = t_en + t_reset
let t_late_from  = t_late - 50u
let t_final_from = t_final - 50u
let t_before = t_en - 1u

*------------------------------------------------------------------------------
* final values and their drift
*------------------------------------------------------------------------------
* Deviations are measured from the last point because meas keeps only six
* digits, which is 0.001 LSB on the span itself. Each result is preset to an
* impossible value because a failed meas keeps the old one, and meas output is
* discarded so that only figures are printed.
let span_last = span[length(span) - 1]
let vcm_last = v(vcm)[length(span) - 1]
if span_last < 0.5 | vcm_last < 0.2
  echo "error: no span or vcm at the end of the run"
  quit 1
end
let lsb = 2 * span_last / 1024
let deviation = (span - span_last) / lsb
let vcm_deviation = (v(vcm) - vcm_last) / lsb

let dev_late = -1e9
let dev_final = -1e9
let unit_final = -1
let unit_before = -1
meas tran dev_late    avg deviation from=$&t_late_from  to=$&t_late  > /dev/null
meas tran dev_final   avg deviation from=$&t_final_from to=$&t_final > /dev/null
meas tran unit_final  avg unit      from=$&t_final_from to=$&t_final > /dev/null
meas tran unit_before avg unit      from=$&t_before     to=$&t_en    > /dev/null
if dev_late < -1e8 | dev_final < -1e8
  echo "error: no span over the late windows"
  quit 1
end
if unit_final < 10n
  echo "error: no unit current at the end of the run"
  quit 1
end
if unit_before < -1n | unit_before > 0.01 * unit_final
  echo "error: the bias conducts before en rises"
  quit 1
end

let drift_lsb = abs(dev_final - dev_late)
if drift_lsb > 0.05
  echo "error: the span still moves at the end of the run"
  quit 1
end

*------------------------------------------------------------------------------
* error at reset and settling times
*------------------------------------------------------------------------------
let dev_reset = -1e9
let vcm_reset = -1e9
meas tran dev_reset find deviation     at=$&t_release > /dev/null
meas tran vcm_reset find vcm_deviation at=$&t_release > /dev/null
if dev_reset < -1e8 | vcm_reset < -1e8
  echo "error: no span at the reset time"
  quit 1
end

let outside = abs(deviation - dev_final) - 0.5
let t_settle = -1
meas tran t_settle when outside=0 cross=last > /dev/null
if t_settle < t_en | outside[length(outside) - 1] > 0
  echo "error: the span never settles within 0.5 LSB"
  quit 1
end

let unit_level = 0.9 * unit_final
let t_bias = -1
meas tran t_bias when unit=$&unit_level rise=1 td=$&t_en > /dev/null
if t_bias < t_en
  echo "error: the unit current never reaches 90 percent"
  quit 1
end

let span_error_lsb = abs(dev_reset - dev_final)
let start_us = (t_settle - t_en) * 1e6
let bias_start_us = (t_bias - t_en) * 1e6
let reset_us = t_reset * 1e6
let span_final_v = span_last
let unit_final_ua = unit_final * 1e6
let vcm_error_lsb = abs(vcm_reset)
echo "span_error_lsb = $&span_error_lsb"
echo "start_us = $&start_us"
echo "bias_start_us = $&bias_start_us"
echo "reset_us = $&reset_us"
echo "span_final_v = $&span_final_v"
echo "drift_lsb = $&drift_lsb"
echo "unit_final_ua = $&unit_final_ua"
echo "vcm_error_lsb = $&vcm_error_lsb"
.endc
.end

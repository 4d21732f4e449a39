* param_offset  Comparator offset of eight mismatch draws in one run

* modelparams.tcl fills the fields between @ signs and supplies the models
* and cells.

* Mismatch is switched on here whatever the corner's setting, and each of the
* eight instances draws its own.
.param MC_MM_SWITCH=1

*------------------------------------------------------------------------------
* supplies and strobe
*------------------------------------------------------------------------------
.param vcm    = @VCM@
.param tclk   = 125n
.param span   = 8m
.param ncycle = 32
.param tramp  = {ncycle*tclk}

VDD  vdda 0 {vdd}
VSS  vssa 0 0
VCLK clkc 0 PULSE(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})

*------------------------------------------------------------------------------
* input ramp, up then down
*------------------------------------------------------------------------------
* The ramp moves 0.5 mV a strobe over +-8 mV, four sigma of the comparator
* in comp_offset. Averaging the up and down trip points cancels the step
* and any hysteresis.
VRAMP ramp 0 PWL(0 {-span} {tclk} {-span} {tclk+tramp} {span} {tclk+2*tramp} {-span})
EP srcp 0 VALUE={vcm + v(ramp)/2}
EN srcn 0 VALUE={vcm - v(ramp)/2}

*------------------------------------------------------------------------------
* eight comparators, each behind its own top-plate network
*------------------------------------------------------------------------------
.subckt trial vdda vssa srcp srcn clkc cmp
RP srcp inp 5k
RN srcn inn 5k
CP inp vssa 1.46p
CN inn vssa 1.46p
Xdut vdda vssa inp inn clkc cmp comparator
CL cmp vssa 4f
.ends trial

X1 vdda vssa srcp srcn clkc cmp1 trial
X2 vdda vssa srcp srcn clkc cmp2 trial
X3 vdda vssa srcp srcn clkc cmp3 trial
X4 vdda vssa srcp srcn clkc cmp4 trial
X5 vdda vssa srcp srcn clkc cmp5 trial
X6 vdda vssa srcp srcn clkc cmp6 trial
X7 vdda vssa srcp srcn clkc cmp7 trial
X8 vdda vssa srcp srcn clkc cmp8 trial

.control
set num_threads=1
save v(ramp) v(vdda) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8)
tran 1n 8.125u

* trip points of both sweeps of each instance
let half    = v(vdda)[0]/2
let rising  = (time gt 125n) and (time lt 4.125u)
let falling = time gt 4.125u
foreach index 1 2 3 4 5 6 7 8
  let high   = v(cmp$index) gt half
  let v_up   = vecmin(v(ramp) + 1e3*(1 - rising*high))
  let v_down = vecmax(v(ramp) - 1e3*(1 - falling*(1 - high)))
  if v_up gt 1 or v_down lt -1
    echo "error: comparator $index did not flip in each ramp direction"
  else
    let offset = (v_up + v_down)/2
    echo "offset_$index = $&offset"
  end
end
.endc
.end

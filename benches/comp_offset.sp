* comp_offset  Comparator input offset, one mismatch sample

*------------------------------------------------------------------------------
* supplies and strobe
*------------------------------------------------------------------------------
.param vcm    = 0.8
.param tclk   = 125n
.param span   = 30m
.param ncycle = 250
.param tramp  = {ncycle*tclk}

VDD  vdda 0 {vdd}
VSS  vssa 0 0
VCLK clkc 0 PULSE(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})

*------------------------------------------------------------------------------
* input ramp, up then down
*------------------------------------------------------------------------------
* The ramp moves 0.24 mV a strobe. Averaging the up and down trip points
* cancels both that step and any hysteresis. The windows below follow tclk
* and ncycle, so change them together.
VRAMP ramp 0 PWL(0 {-span} {tclk} {-span} {tclk+tramp} {span} {tclk+2*tramp} {-span})
EP srcp 0 VALUE={vcm + v(ramp)/2}
EN srcn 0 VALUE={vcm - v(ramp)/2}

* top plates seen through the sampling network
RP srcp inp 5k
RN srcn inn 5k
CP inp vssa 1.46p
CN inn vssa 1.46p

*------------------------------------------------------------------------------
* device under test
*------------------------------------------------------------------------------
Xdut vdda vssa inp inn clkc cmp comparator
* logic input load
CL cmp vssa 4f

.control
set num_threads=1
save v(cmp) v(ramp) v(vdda)
tran 1n 62.625u

* trip points of both sweeps
let half        = v(vdda)[0]/2
let high        = v(cmp) gt half
let rising      = (time gt 125n) and (time lt 31.375u)
let falling     = time gt 31.375u
let before_up   = vecmax(high*(time gt 100n)*(time lt 125n))
let before_down = vecmin(high + 1 - (time gt 31.35u)*(time lt 31.375u))
let v_up        = vecmin(v(ramp) + 1e3*(1 - rising*high))
let v_down      = vecmax(v(ramp) - 1e3*(1 - falling*(1 - high)))

if before_up gt 0 or before_down lt 1 or v_up gt 1 or v_down lt -1
  echo "error: the comparator did not flip in each ramp direction"
else
  let offset_mv = 1000*(v_up + v_down)/2
  echo "offset_mv = $&offset_mv"
end
.endc
.end

* refnet_step  Span response of the reference network to the transition charge

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------

.param charge = 0.24p
.param width  = 1n
.param start  = 0.5u

VDD       vdda      0 {vdd}
VEN       en        0 {vdd}
VLO       lo        0 0
Vrefp_src vrefp_src 0 1.2
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 0.4
Rrefn_src vrefn_src vrefn_in 100
Vtrim3    trim3     0 0
Vtrim2    trim2     0 0
Vtrim1    trim1     0 0
Vtrim0    trim0     0 0

*------------------------------------------------------------------------------
* reference network, each buffer loop closed, MSB switches idle
*------------------------------------------------------------------------------
Xbias vdda 0 en vbn vbp bias_gen
Xdiv  vrefp vrefn vcm 0 vcm_div
Xref  vdda 0 vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefn_in
+ vcm lo lo vrefp vrefn botp8 botn8 xp xp xn xn refnet

* Each idle MSB bottom plate holds its 256 units of 3.46 fF and its wire
* load at vcm.
Cbotp botp8 0 0.97p
Cbotn botn8 0 0.97p

*------------------------------------------------------------------------------
* load
*------------------------------------------------------------------------------
* The average DAC current, and the transition charge drawn from vrefp and
* pushed into vrefn in 1 ns (0.1 ns edges, so the pulse area is exactly
* the charge).
IDAC  vrefp vrefn 0.18u
ISTEP vrefp vrefn PWL(0 0 {start} 0 {start + 0.1n} {charge/width}
+ {start + width} {charge/width} {start + width + 0.1n} 0)

.control
set num_threads=1
save v(vrefp) v(vrefn)

* A failed meas keeps its old value, so each result is preset to an
* impossible one and checked.
let worst_overshoot = 0
let worst_recovery  = 0
let failed = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * trim code
  let c = $code
  let high = @vdd[dc]
  let b3 = high*(floor(c/8) - 2*floor(c/16))
  let b2 = high*(floor(c/4) - 2*floor(c/8))
  let b1 = high*(floor(c/2) - 2*floor(c/4))
  let b0 = high*(c - 2*floor(c/2))
  alter vtrim3 dc = $&b3
  alter vtrim2 dc = $&b2
  alter vtrim1 dc = $&b1
  alter vtrim0 dc = $&b0
  tran 0.5n 5u

  * span against its value just before the step, in LSB
  let span   = v(vrefp) - v(vrefn)
  let before = -1
  meas tran before find span at=0.499u > /dev/null
  let lsb       = 2*abs(before)/1024
  let excess    = (span - before)/lsb
  let after     = time ge 0.5u
  let droop     = -vecmin(excess*after)
  let overshoot = vecmax(excess*after)
  let last      = vecmax(time*after*(abs(excess) gt 0.5))
  let recovery  = (last - 0.5u)*1e9
  let final     = excess[length(excess) - 1]
  let bad       = (before le 0) + (droop lt 0.5) + (abs(final) gt 0.5)
  echo "code $code: span $&before V, droop $&droop LSB, overshoot $&overshoot LSB, recovery $&recovery ns, at the stop $&final LSB"
  set keep_overshoot = "$&overshoot"
  set keep_recovery  = "$&recovery"
  set keep_bad       = "$&bad"
  destroy all

  if $keep_bad > 0
    echo "error: at code $code the span did not droop by 0.5 LSB or did not recover by the stop"
    let failed = 1
  end
  let worst_overshoot = worst_overshoot + ($keep_overshoot - worst_overshoot)*($keep_overshoot gt worst_overshoot)
  let worst_recovery  = worst_recovery + ($keep_recovery - worst_recovery)*($keep_recovery gt worst_recovery)
end

if failed > 0
  quit 1
end
echo "overshoot_lsb = $&worst_overshoot"
echo "recovery_ns = $&worst_recovery"
.endc
.end

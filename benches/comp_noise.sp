* comp_noise  Comparator input-referred noise, estimated from .noise

*------------------------------------------------------------------------------
* method
*------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise of the integration phase, which sets the noise of a StrongARM latch.
* The strobe is held high and two noiseless feed inductors hold the integrating
* nodes di1 and di2 at vdd - 0.25 V, midway to where the cross-coupled pair
* turns on. The input pair and tail then sit at their integration-phase bias,
* and the inductors are open across the noise band. The differential noise of
* di1 and di2 is referred to the gates through the ac gain to those nodes and
* weighted by the integrate-and-dump window sinc^2(pi f T) from 100 Hz up. T
* is measured in a strobed transient as the time the integrating nodes take to
* reach the point where the outputs start to fall. Regeneration noise is left
* out, and the short T makes the estimate pessimistic.

*------------------------------------------------------------------------------
* supplies and strobe
*------------------------------------------------------------------------------
.option sparse
.param vcm  = 0.8
.param vmid = {vdd - 0.25}

VDD  vdda 0 {vdd}
VSS  vssa 0 0
VCLK clkc 0 DC {vdd} PULSE(0 {vdd} 5n 0.2n 0.2n 40n 80n)

*------------------------------------------------------------------------------
* input, 0.5 LSB through the top-plate impedance
*------------------------------------------------------------------------------
VIC cm   0  {vcm}
VIP srcp cm DC 0.39m AC 1
VIN srcn cm DC -0.39m

* Source resistors are noiseless because the sampling noise is budgeted apart.
RP srcp inp 5k noisy=0
RN srcn inn 5k noisy=0
CP inp  vssa 1.46p
CN inn  vssa 1.46p

*------------------------------------------------------------------------------
* device under test
*------------------------------------------------------------------------------
Xdut vdda vssa inp inn clkc cmp comparator
* logic input load
CL   cmp vssa 4f

*------------------------------------------------------------------------------
* integration-phase bias
*------------------------------------------------------------------------------
VMID mid 0 {vmid}
LH1  mid h1 1k
LH2  mid h2 1k
RH1  h1 xdut.di1 1m noisy=0
RH2  h2 xdut.di2 1m noisy=0

.control
set num_threads=1

* bias check
op
let supply = v(vdda)
let latched = (v(xdut.o1) lt supply - 0.3) or (v(xdut.o2) lt supply - 0.3)
let pair_off = abs(i(vmid)) lt 1u
set biased = 1
if latched or pair_off
  echo "error: the latch did not hold its integration-phase bias"
  set biased = 0
end

* noise at the integrating nodes and gain to them
noise v(xdut.di1, xdut.di2) VIP dec 20 1e2 1e11
setplot noise1
let out_density = onoise_spectrum
ac dec 20 1e2 1e11
set acplot = $curplot
let gain = mag((v(xdut.di1) - v(xdut.di2))/(v(inp) - v(inn)))
let in_psd = (noise1.out_density/gain)^2

* integration time
alter rh1 1e12
alter rh2 1e12
save v(xdut.di1) v(xdut.di2) v(xdut.o1) v(xdut.o2) v(vdda)
tran 5p 30n
let top   = v(vdda)[0]
let di_cm = (v(xdut.di1) + v(xdut.di2))/2
let o_cm  = (v(xdut.o1) + v(xdut.o2))/2
let armed = time gt 5n
let t_start = vecmin(time + 1 - armed*(di_cm lt top - 0.01))
let t_end   = vecmin(time + 1 - armed*(o_cm lt top - 0.05))
let t_int   = t_end - t_start
set t_int = $&t_int
if t_int le 0 or t_int gt 50n
  echo "error: no integration window found in the strobed transient"
  set biased = 0
end

* windowed integral, trapezoidal on the log grid
setplot $acplot
let f      = real(frequency)
let x      = pi*f*$t_int
let weight = (sin(x)/x)^2
let g      = in_psd*weight
let last   = length(f) - 1
let below  = last - 1
let g_lo   = g[0,below]
let g_hi   = g[1,last]
let f_lo   = f[0,below]
let f_hi   = f[1,last]
let strips = (g_lo + g_hi)/2*(f_hi - f_lo)
let noise_mv = 1000*sqrt(mean(strips)*length(strips))

if $biased
  echo "estimate from .noise: integration-phase bias, integrating-node noise in a sinc^2 window of $t_int s, referred through the ac gain"
  echo "noise_mv = $&noise_mv"
end
.endc
.end

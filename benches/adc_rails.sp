* adc_rails  Common-mode level of the references at the top code

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/tsar_core.spice

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
VDD       vdda      0 {vdd}
VEN       en        0 {vdd}
Vrefp_src vrefp_src 0 1.2
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 0.4
Rrefn_src vrefn_src vrefn_in 100

*------------------------------------------------------------------------------
* converter at the top code, every bottom plate at vcm
*------------------------------------------------------------------------------
VHI  hi   0 {vdd}
VLO  lo   0 0
Vinp vinp 0 0.8
Vinn vinn 0 0.8
Ccmp cmp  0 2f
Xcore vdda 0 vinp vinn vrefp_in vrefn_in vrefp vrefn vcm en
+ hi hi hi hi lo lo
+ lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo
+ lo lo cmp tsar_core

.control
set num_threads=1

* The divider settles over tens of microseconds, so its level is taken from
* the operating point rather than from a short transient.
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
.endc
.end

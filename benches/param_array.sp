* param_array  Bit capacitors and top-plate parasitics of the array

* modelparams.tcl fills the fields between @ signs and supplies the models
* and cells.
.include $ROOT/spice/cdac.spice

*------------------------------------------------------------------------------
* ideal rails and controls, every bottom plate at vcm
*------------------------------------------------------------------------------
VDD   vdda  0 {vdd}
VREFP vrefp 0 1.2
VCM   vcm   0 @VCM@
VREFN vrefn 0 0.4
VLO   lo    0 0
VINP  vinp  0 @VCM@
VINN  vinn  0 @VCM@

*------------------------------------------------------------------------------
* array, sampling switches and comparator as in tsar_core
*------------------------------------------------------------------------------
Xdac vdda 0 vrefp vcm vrefn topp topn botp8 botn8
+ lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo cdac
Xsamplep vdda 0 vinp topp vcm lo lo sample_sw
Xsamplen vdda 0 vinn topn vcm lo lo sample_sw
Xcomp vdda 0 topp topn lo cmp comparator
Ccmp cmp 0 2f

* Each bottom plate is held at vcm by its own source, so the current of that
* source is the current of its capacitors alone. The MSB plates, whose
* switches sit in refnet, get the schematic switch here.
.include $ROOT/build/xschem/cdac_sw_b8.spice
Xswp vdda 0 vrefp vcm vrefn lo lo botp8 cdac_sw_b8
Xswn vdda 0 vrefp vcm vrefn lo lo botn8 cdac_sw_b8
Vbp8 botp8       0 @VCM@
Vbp7 xdac.botp7  0 @VCM@
Vbp6 xdac.botp6  0 @VCM@
Vbp5 xdac.botp5  0 @VCM@
Vbp4 xdac.botp4  0 @VCM@
Vbp3 xdac.botp3  0 @VCM@
Vbp2 xdac.botp2  0 @VCM@
Vbp1 xdac.botp1  0 @VCM@
Vbp0 xdac.botp0  0 @VCM@
Vbph xdac.botph  0 @VCM@
Vbn8 botn8       0 @VCM@
Vbn7 xdac.botn7  0 @VCM@
Vbn6 xdac.botn6  0 @VCM@
Vbn5 xdac.botn5  0 @VCM@
Vbn4 xdac.botn4  0 @VCM@
Vbn3 xdac.botn3  0 @VCM@
Vbn2 xdac.botn2  0 @VCM@
Vbn1 xdac.botn1  0 @VCM@
Vbn0 xdac.botn0  0 @VCM@
Vbnh xdac.botnh  0 @VCM@

* top plates driven by 1 V ac
Vtopp topp 0 DC @VCM@ AC 1
Vtopn topn 0 DC @VCM@ AC 1

* a spare sampling switch, off, for the load that it alone puts on a plate
Xspare vdda 0 vinp tops vcm lo lo sample_sw
Vtops tops 0 DC @VCM@ AC 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1meg

* A capacitor's current leads by 90 degrees, so the imaginary part of the
* current leaving each bottom source gives its capacitance.
let cap_p_8 = imag(i(vbp8))/omega
let cap_p_7 = imag(i(vbp7))/omega
let cap_p_6 = imag(i(vbp6))/omega
let cap_p_5 = imag(i(vbp5))/omega
let cap_p_4 = imag(i(vbp4))/omega
let cap_p_3 = imag(i(vbp3))/omega
let cap_p_2 = imag(i(vbp2))/omega
let cap_p_1 = imag(i(vbp1))/omega
let cap_p_0 = imag(i(vbp0))/omega
let cap_p_t = imag(i(vbph))/omega
let cap_n_8 = imag(i(vbn8))/omega
let cap_n_7 = imag(i(vbn7))/omega
let cap_n_6 = imag(i(vbn6))/omega
let cap_n_5 = imag(i(vbn5))/omega
let cap_n_4 = imag(i(vbn4))/omega
let cap_n_3 = imag(i(vbn3))/omega
let cap_n_2 = imag(i(vbn2))/omega
let cap_n_1 = imag(i(vbn1))/omega
let cap_n_0 = imag(i(vbn0))/omega
let cap_n_t = imag(i(vbnh))/omega

* whole top-plate load, then the parasitic outside the array and the switch
let total_p  = -imag(i(vtopp))/omega
let total_n  = -imag(i(vtopn))/omega
let c_sample = -imag(i(vtops))/omega
let array_p  = cap_p_8 + cap_p_7 + cap_p_6 + cap_p_5 + cap_p_4 + cap_p_3 + cap_p_2 + cap_p_1 + cap_p_0 + cap_p_t
let array_n  = cap_n_8 + cap_n_7 + cap_n_6 + cap_n_5 + cap_n_4 + cap_n_3 + cap_n_2 + cap_n_1 + cap_n_0 + cap_n_t
let c_top_p  = total_p - array_p - c_sample
let c_top_n  = total_n - array_n - c_sample

echo "cap_p_8 = $&cap_p_8"
echo "cap_p_7 = $&cap_p_7"
echo "cap_p_6 = $&cap_p_6"
echo "cap_p_5 = $&cap_p_5"
echo "cap_p_4 = $&cap_p_4"
echo "cap_p_3 = $&cap_p_3"
echo "cap_p_2 = $&cap_p_2"
echo "cap_p_1 = $&cap_p_1"
echo "cap_p_0 = $&cap_p_0"
echo "cap_p_t = $&cap_p_t"
echo "cap_n_8 = $&cap_n_8"
echo "cap_n_7 = $&cap_n_7"
echo "cap_n_6 = $&cap_n_6"
echo "cap_n_5 = $&cap_n_5"
echo "cap_n_4 = $&cap_n_4"
echo "cap_n_3 = $&cap_n_3"
echo "cap_n_2 = $&cap_n_2"
echo "cap_n_1 = $&cap_n_1"
echo "cap_n_0 = $&cap_n_0"
echo "cap_n_t = $&cap_n_t"
echo "c_top_p = $&c_top_p"
echo "c_top_n = $&c_top_n"
echo "c_sample = $&c_sample"

* bottom-plate parasitics: every bottom plate driven, both top plates held
alter vtopp ac = 0
alter vtopn ac = 0
alter vtops ac = 0
alter vbp8 ac = 1
alter vbp7 ac = 1
alter vbp6 ac = 1
alter vbp5 ac = 1
alter vbp4 ac = 1
alter vbp3 ac = 1
alter vbp2 ac = 1
alter vbp1 ac = 1
alter vbp0 ac = 1
alter vbph ac = 1
alter vbn8 ac = 1
alter vbn7 ac = 1
alter vbn6 ac = 1
alter vbn5 ac = 1
alter vbn4 ac = 1
alter vbn3 ac = 1
alter vbn2 ac = 1
alter vbn1 ac = 1
alter vbn0 ac = 1
alter vbnh ac = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
foreach name p8 p7 p6 p5 p4 p3 p2 p1 p0 ph n8 n7 n6 n5 n4 n3 n2 n1 n0 nh
  let whole = -imag(i(vb$name))/omega
  echo "whole_$name = $&whole"
end
.endc
.end

* param_sample  Sampled tone through the sampling switches onto the array load

* modelparams.tcl fills the fields between @ signs and supplies the models
* and cells.

*------------------------------------------------------------------------------
* supplies and input tone
*------------------------------------------------------------------------------
VDD  vdda 0 {vdd}
VCM  vcm  0 @VCM@
VLO  lo   0 0
Vinp vinp_src 0 SIN(@VCM@ @AMPLITUDE@ @FREQUENCY@)
Vinn vinn_src 0 SIN(@VCM@ -@AMPLITUDE@ @FREQUENCY@)
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* tracking for three clocks of each conversion, through a 1 kOhm driver
Vsmp smp_d 0 PULSE(0 {vdd} 0 0.5n 0.5n @TRACK@ @PERIOD@)
Rsmp smp_d smp 1k

*------------------------------------------------------------------------------
* switches and the whole load of each top plate
*------------------------------------------------------------------------------
Xsamplep vdda 0 vinp topp vcm smp lo sample_sw
Xsamplen vdda 0 vinn topn vcm smp lo sample_sw
Cloadp topp 0 @LOAD_P@
Cloadn topn 0 @LOAD_N@

.control
set num_threads=1
save v(topp) v(topn)
tran @STEP@ @STOP@
let held = v(topp) - v(topn)

* Each held value is read a quarter of the hold after tracking ends.
let count = @COUNT@
let index = 0
while index < count
  let at = @READ@ + index*@PERIOD@
  let value = -100
  meas tran value find held at=$&at
  echo "sample $&index $&value"
  let index = index + 1
end
.endc
.end

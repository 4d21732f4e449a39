* param_rails  Rails, decoupling, MSB switch and transition response by code

* modelparams.tcl fills the fields between @ signs and supplies the models
* and cells.

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
VDD       vdda      0 {vdd}
VEN       en        0 {vdd}
Vrefp_src vrefp_src 0 1.2
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 0.4
Rrefn_src vrefn_src vrefn_in 100
Vtrim3    trim3     0 0
Vtrim2    trim2     0 0
Vtrim1    trim1     0 0
Vtrim0    trim0     0 0
Vswp8     swp8      0 0
Vswn8     swn8      0 0

*------------------------------------------------------------------------------
* reference network, each buffer loop closed
*------------------------------------------------------------------------------
Xbias vdda 0 en vbn vbp bias_gen
Xdiv  vrefp vrefn vcm 0 vcm_div
Xref  vdda 0 vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefn_in
+ vcm swp8 swn8 vrefp vrefn botp8 botn8 xp xp xn xn refnet

* MSB bottom plates with their 256 units and wire load
Cbotp botp8 0 @CBOT@
Cbotn botn8 0 @CBOT@

*------------------------------------------------------------------------------
* loads and probes
*------------------------------------------------------------------------------
* The average DAC current, and the charges of the first two switchings of
* the transition, each drawn from vrefp and pushed into vrefn in 1 ns.
IDAC  vrefp vrefn 0.18u
ISTEP vrefp vrefn PWL(0 0 @START1@ 0 @RISE1@ @LEVEL1@ @FALL1@ @LEVEL1@ @END1@ 0
+ @START2@ 0 @RISE2@ @LEVEL2@ @FALL2@ @LEVEL2@ @END2@ 0)

* ac probes of rail admittance and of the MSB switches
IACP 0 vrefp DC 0 AC 0
IACN 0 vrefn DC 0 AC 0
IACBP 0 botp8 DC 0 AC 0
IACBN 0 botn8 DC 0 AC 0

.control
set num_threads=1

let high = @VDD@

* The codes can be split over several runs of this deck. Only the run with
* ADMITTANCE at 1 measures the switch and the decoupling.
let admittance = @ADMITTANCE@

*------------------------------------------------------------------------------
* MSB switch on-resistance at the top code
*------------------------------------------------------------------------------
* swp8 moves botp8 to vrefp and botn8 to vrefn. The probe current returns
* through the rail, so the drop across the switch alone is read.
if admittance
  alter vtrim3 dc = $&high
  alter vtrim2 dc = $&high
  alter vtrim1 dc = $&high
  alter vtrim0 dc = $&high
  alter vswp8 dc = $&high
  alter iacbp ac = 1
  alter iacbn ac = 1
  ac lin 1 1k 1k
  let ron_p = real(v(botp8) - v(vrefp))
  let ron_n = real(v(botn8) - v(vrefn))
  echo "ron_p = $&ron_p"
  echo "ron_n = $&ron_n"
  destroy all
  alter vswp8 dc = 0
  alter iacbp ac = 0
  alter iacbn ac = 0
end

*------------------------------------------------------------------------------
* decoupling capacitance at the top code
*------------------------------------------------------------------------------
* Far above the loop's crossover each rail is its capacitance alone.
if admittance
  alter iacp ac = 1
  alter iacn ac = 1
  ac lin 1 @CDEC_FREQ@ @CDEC_FREQ@
  let omega = 2*pi*@CDEC_FREQ@
  let cdec_p = imag(1/v(vrefp))/omega
  let cdec_n = imag(1/v(vrefn))/omega
  echo "cdec_p = $&cdec_p"
  echo "cdec_n = $&cdec_n"
  destroy all
  alter iacp ac = 0
  alter iacn ac = 0
end

*------------------------------------------------------------------------------
* rails and transition response at each code
*------------------------------------------------------------------------------
save v(vrefp) v(vrefn) v(vcm)
foreach code @CODES@
  let c = $code
  let b3 = high*(floor(c/8) - 2*floor(c/16))
  let b2 = high*(floor(c/4) - 2*floor(c/8))
  let b1 = high*(floor(c/2) - 2*floor(c/4))
  let b0 = high*(c - 2*floor(c/2))
  alter vtrim3 dc = $&b3
  alter vtrim2 dc = $&b2
  alter vtrim1 dc = $&b1
  alter vtrim0 dc = $&b0
  tran @STEP@ @STOP@

  * The run starts at the operating point, so its first point is settled.
  let vrefp_k = v(vrefp)[0]
  let vrefn_k = v(vrefn)[0]
  let vcm_k   = v(vcm)[0]
  echo "vrefp_$code = $&vrefp_k"
  echo "vrefn_$code = $&vrefn_k"
  echo "vcm_$code = $&vcm_k"
  linearize v(vrefp) v(vrefn)
  set wr_singlescale
  set wr_vecnames
  wrdata rails_$code v(vrefp) v(vrefn)
  echo "table_$code = 1"
  destroy all
end
.endc
.end

*------------------------------------------------------------------------------
* tsar_core.spice   Analog macro of TelemetrySarAdc
*------------------------------------------------------------------------------
.subckt tsar_core vdda vssa vinp vinn vrefp_in vrefn_in vrefp vrefn vcm en
+ trim3 trim2 trim1 trim0 smp smp_cal
+ swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swh clkc cmp

* bias and common-mode divider
Xbias vdda vssa en vbn vbp bias_gen
Xdiv vrefp vrefn vcm vssa vcm_div

* buffers, decoupling and MSB switches, each buffer loop closed here
Xref vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefn_in
+ vcm swp8 swn8 vrefp vrefn botp8 botn8 xp xp xn xn refnet

* rail wiring from refnet to the array
* Estimated for about 150 um of 2 um met3 (0.125 ohm/sq) and 0.04 fF/um.
Rwirep vrefp vrefp_dac 10
Rwiren vrefn vrefn_dac 10
Rwirec vcm   vcm_dac   10
Cwirep vrefp_dac vssa 6f
Cwiren vrefn_dac vssa 6f
Cwirec vcm_dac   vssa 6f

* capacitor array with its bottom-plate switches below the MSB
Xdac vdda vssa vrefp_dac vcm_dac vrefn_dac topp topn botp8 botn8
+ swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 swh cdac

* top-plate sampling
Xsamplep vdda vssa vinp topp vcm_dac smp smp_cal sample_sw
Xsamplen vdda vssa vinn topn vcm_dac smp smp_cal sample_sw

* comparator
Xcomp vdda vssa topp topn clkc cmp comparator

.ends tsar_core

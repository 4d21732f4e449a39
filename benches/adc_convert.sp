* adc_convert  Calibration and DC conversions with sar_ctrl in d_cosim

* adc.tcl fills the fields between @ signs and supplies the models and cells.
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/tsar_core.spice
.option klu

*------------------------------------------------------------------------------
* supplies, references, clock and reset
*------------------------------------------------------------------------------
VDD       vdda      0 {vdd}
Ven       en        0 {vdd}
Vrefp_src vrefp_src 0 1.2
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 0.4
Rrefn_src vrefn_src vrefn_in 100
Vclk      clk       0 PULSE(0 {vdd} 0 1n 1n @CLOCK_HIGH@ @PERIOD@)
Vrst      rst_n     0 PWL(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})

*------------------------------------------------------------------------------
* input
*------------------------------------------------------------------------------
* The PWL sources hold the seven DC inputs and then return to the common
* mode. The edge sources add the points beside the code 256 and 768 edges,
* which the bench places once it has read the seven codes.
Vinp   vinp_dc  0       PWL(@INPUT_P@)
Vinn   vinn_dc  0       PWL(@INPUT_N@)
Vedgep vinp_src vinp_dc PWL(0 0 1 0)
Vedgen vinn_src vinn_dc PWL(0 0 1 0)
Rinp   vinp_src vinp    200
Rinn   vinn_src vinn    200

*------------------------------------------------------------------------------
* logic
*------------------------------------------------------------------------------
abridge_in [clk rst_n cmp] [clk_d rst_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low=@LOGIC_HIGH@ in_high=@LOGIC_HIGH@
+ rise_delay=10p fall_delay=10p

alogic [clk_d rst_d cmp_d]
+ [smp_d smp_cal_d clkc_d swp8_d swp7_d swp6_d swp5_d swp4_d swp3_d
+ swp2_d swp1_d swp0_d swn8_d swn7_d swn6_d swn5_d swn4_d swn3_d swn2_d
+ swn1_d swn0_d swh_d trim3_d trim2_d trim1_d trim0_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d cal_done_d cal_flag_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["sar_ctrl_cosim"] delay=10p

abridge_out
+ [smp_d smp_cal_d clkc_d swp8_d swp7_d swp6_d swp5_d swp4_d swp3_d
+ swp2_d swp1_d swp0_d swn8_d swn7_d swn6_d swn5_d swn4_d swn3_d swn2_d
+ swn1_d swn0_d swh_d trim3_d trim2_d trim1_d trim0_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d cal_done_d cal_flag_d]
+ [smp_b smp_cal_b clkc_b swp8_b swp7_b swp6_b swp5_b swp4_b swp3_b
+ swp2_b swp1_b swp0_b swn8_b swn7_b swn6_b swn5_b swn4_b swn3_b swn2_b
+ swn1_b swn0_b swh_b trim3_b trim2_b trim1_b trim0_b data9 data8 data7
+ data6 data5 data4 data3 data2 data1 data0 valid cal_done cal_flag] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=@VDD@ t_rise=0.5n t_fall=0.5n

* output resistance of the logic's drivers
Rdrive_smp      smp_b      smp      1k
Rdrive_smp_cal  smp_cal_b  smp_cal  1k
Rdrive_clkc     clkc_b     clkc     1k
Rdrive_swp8     swp8_b     swp8     1k
Rdrive_swp7     swp7_b     swp7     1k
Rdrive_swp6     swp6_b     swp6     1k
Rdrive_swp5     swp5_b     swp5     1k
Rdrive_swp4     swp4_b     swp4     1k
Rdrive_swp3     swp3_b     swp3     1k
Rdrive_swp2     swp2_b     swp2     1k
Rdrive_swp1     swp1_b     swp1     1k
Rdrive_swp0     swp0_b     swp0     1k
Rdrive_swn8     swn8_b     swn8     1k
Rdrive_swn7     swn7_b     swn7     1k
Rdrive_swn6     swn6_b     swn6     1k
Rdrive_swn5     swn5_b     swn5     1k
Rdrive_swn4     swn4_b     swn4     1k
Rdrive_swn3     swn3_b     swn3     1k
Rdrive_swn2     swn2_b     swn2     1k
Rdrive_swn1     swn1_b     swn1     1k
Rdrive_swn0     swn0_b     swn0     1k
Rdrive_swh      swh_b      swh      1k
Rdrive_trim3    trim3_b    trim3    1k
Rdrive_trim2    trim2_b    trim2    1k
Rdrive_trim1    trim1_b    trim1    1k
Rdrive_trim0    trim0_b    trim0    1k

* load of the logic input that cmp drives
Ccmp_load cmp 0 2f

*------------------------------------------------------------------------------
* converter
*------------------------------------------------------------------------------
Xcore vdda 0 vinp vinn vrefp_in vrefn_in vrefp vrefn vcm en
+ trim3 trim2 trim1 trim0 smp smp_cal
+ swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swh clkc cmp tsar_core

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
save v(smp) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3)
+ v(data2) v(data1) v(data0) v(valid) v(cal_done) v(cal_flag)
+ v(trim3) v(trim2) v(trim1) v(trim0) v(vrefp) v(vrefn) v(vcm)
+ i(VDD) i(Vrefp_src) i(Vrefn_src)

*------------------------------------------------------------------------------
* calibration and the seven DC inputs
*------------------------------------------------------------------------------
stop when time > @PAUSE@
tran 10n @END@
set conversion = $curplot
meas tran vrefp_first avg v(vrefp) from=@CALIBRATED@ to=@PAUSE@
meas tran vrefn_first avg v(vrefn) from=@CALIBRATED@ to=@PAUSE@
linearize v(smp) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4)
+ v(data3) v(data2) v(data1) v(data0) v(valid) v(cal_done) v(cal_flag)
+ v(trim3) v(trim2) v(trim1) v(trim0)
wrdata convert_first.tab v(smp) v(data9) v(data8) v(data7) v(data6)
+ v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid)
+ v(cal_done) v(cal_flag) v(trim3) v(trim2) v(trim1) v(trim0)
setplot $conversion
echo "paused for the edge points"

* @RESUME@ The bench sends the lines below once it has placed the edge points.
*------------------------------------------------------------------------------
* points beside the code 256 and 768 edges
*------------------------------------------------------------------------------
alter @vedgep[pwl] = [ @EDGE_P@ ]
alter @vedgen[pwl] = [ @EDGE_N@ ]
delete all
resume

meas tran idd avg i(VDD) from=@CALIBRATED@ to=@END@
meas tran irefp avg i(Vrefp_src) from=@CALIBRATED@ to=@END@
meas tran irefn avg i(Vrefn_src) from=@CALIBRATED@ to=@END@
meas tran qdd integ i(VDD) from=@CALIBRATED@ to=@END@
meas tran qrefp integ i(Vrefp_src) from=@CALIBRATED@ to=@END@
meas tran qrefn integ i(Vrefn_src) from=@CALIBRATED@ to=@END@
meas tran vrefp_v avg v(vrefp) from=@CALIBRATED@ to=@END@
meas tran vrefn_v avg v(vrefn) from=@CALIBRATED@ to=@END@
meas tran vcm_v avg v(vcm) from=@CALIBRATED@ to=@END@
linearize v(smp) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid) v(cal_done) v(cal_flag) v(trim3) v(trim2) v(trim1) v(trim0)
wrdata convert.tab v(smp) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid) v(cal_done) v(cal_flag) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end

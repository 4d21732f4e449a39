* adc_transition  Critical transition of four paths, rail currents and trim steps

* adc.tcl fills the fields between @ signs and supplies the models and cells.
.include $ROOT/spice/cdac.spice
.option klu

*------------------------------------------------------------------------------
* supplies, references and input
*------------------------------------------------------------------------------
VDD       vdda      0 {vdd}
VEN       en        0 {vdd}
Vrefp_src vrefp_src 0 1.2
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 0.4
Rrefn_src vrefn_src vrefn_in 100
Vinp      vinp_src  0 @VCM@
Vinn      vinn_src  0 @VCM@
Rinp      vinp_src  vinp 200
Rinn      vinn_src  vinn 200

*------------------------------------------------------------------------------
* controls, each through the 1 kOhm of a logic driver
*------------------------------------------------------------------------------
* Every run rewrites the PWL of the trim, switch and strobe sources.
Vtrim3  trim3_d  0 PWL(0 0 1 0)
Vtrim2  trim2_d  0 PWL(0 0 1 0)
Vtrim1  trim1_d  0 PWL(0 0 1 0)
Vtrim0  trim0_d  0 PWL(0 0 1 0)
Vsmp    smp_d    0 PWL(0 0 1 0)
Vclkc   clkc_d   0 PWL(0 0 1 0)
Vswp8   swp8_d   0 PWL(0 0 1 0)
Vswn8   swn8_d   0 PWL(0 0 1 0)
Vswp7   swp7_d   0 PWL(0 0 1 0)
Vswn7   swn7_d   0 PWL(0 0 1 0)
Vswp6   swp6_d   0 PWL(0 0 1 0)
Vswn6   swn6_d   0 PWL(0 0 1 0)
Vswp5   swp5_d   0 PWL(0 0 1 0)
Vswn5   swn5_d   0 PWL(0 0 1 0)
Rtrim3  trim3_d  trim3 1k
Rtrim2  trim2_d  trim2 1k
Rtrim1  trim1_d  trim1 1k
Rtrim0  trim0_d  trim0 1k
Rsmp    smp_d    smp   1k
Rclkc   clkc_d   clkc  1k
Rswp8   swp8_d   swp8  1k
Rswn8   swn8_d   swn8  1k
Rswp7   swp7_d   swp7  1k
Rswn7   swn7_d   swn7  1k
Rswp6   swp6_d   swp6  1k
Rswn6   swn6_d   swn6  1k
Rswp5   swp5_d   swp5  1k
Rswn5   swn5_d   swn5  1k
Vidle   idle     0 0
Ccmp    cmp      0 2f

*------------------------------------------------------------------------------
* converter blocks, wired as in tsar_core
*------------------------------------------------------------------------------
Xbias vdda 0 en vbn vbp bias_gen
Xdiv  vrefp vrefn vcm 0 vcm_div
Xref  vdda_ref 0 vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefn_in
+ vcm swp8 swn8 vrefp vrefn botp8 botn8 xp xp xn xn refnet

* supply current of the reference network
Vsense_dd vdda vdda_ref 0

* rail currents
* The 0 V sources read the array's current on each rail and on each MSB
* bottom plate, whose switches sit inside refnet. The divider stays on the
* refnet side, so its idle current is not counted.
Vsense_p  vrefp  vrefp_w   0
Vsense_n  vrefn_w vrefn    0
Vsense_c  vcm    vcm_w     0
Vsense_bp botp8  botp8_dac 0
Vsense_bn botn8  botn8_dac 0

* charge meters
* Each 0 V source's current charges 1 pF, so the node reads the charge in
* pC. The simulator integrates it with its own step control, where meas
* integ on the saved current missed parts of the switching spikes by up to
* 2 percent. The 1 TOhm only sets the operating point.
Fq_p  0 q_p  Vsense_p  1
Fq_n  0 q_n  Vsense_n  1
Fq_bp 0 q_bp Vsense_bp 1
Fq_bn 0 q_bn Vsense_bn 1
Cq_p  q_p  0 1p
Cq_n  q_n  0 1p
Cq_bp q_bp 0 1p
Cq_bn q_bn 0 1p
Rq_p  q_p  0 1T
Rq_n  q_n  0 1T
Rq_bp q_bp 0 1T
Rq_bn q_bn 0 1T

* rail wiring from refnet to the array, as in tsar_core
Rwirep vrefp_w vrefp_dac 10
Rwiren vrefn_w vrefn_dac 10
Rwirec vcm_w   vcm_dac   10
Cwirep vrefp_dac 0 6f
Cwiren vrefn_dac 0 6f
Cwirec vcm_dac   0 6f

Xdac vdda 0 vrefp_dac vcm_dac vrefn_dac topp topn botp8_dac botn8_dac
+ swp7 swp6 swp5 idle idle idle idle idle
+ swn7 swn6 swn5 idle idle idle idle idle idle cdac
Xsamplep vdda 0 vinp topp vcm_dac smp idle sample_sw
Xsamplen vdda 0 vinn topn vcm_dac smp idle sample_sw
Xcomp vdda 0 topp topn clkc cmp comparator

.control
set num_threads=1

*------------------------------------------------------------------------------
* run table
*------------------------------------------------------------------------------
* One entry a run in each column: trim code before and after the step,
* input, the end of tracking, the times of the eight switchings (after the
* stop where a switch stays at vcm), of the five strobes, of the reads before
* strobes 2 to 5 and of the charge reads, the stop and the largest time step.
compose run_from     values @RUN_FROM@
compose run_code     values @RUN_CODE@
compose run_vinp     values @RUN_VINP@
compose run_vinn     values @RUN_VINN@
compose run_tracked  values @RUN_TRACKED@
compose run_swp8     values @RUN_SWP8@
compose run_swn8     values @RUN_SWN8@
compose run_swp7     values @RUN_SWP7@
compose run_swn7     values @RUN_SWN7@
compose run_swp6     values @RUN_SWP6@
compose run_swn6     values @RUN_SWN6@
compose run_swp5     values @RUN_SWP5@
compose run_swn5     values @RUN_SWN5@
compose run_strobe1  values @RUN_STROBE1@
compose run_strobe2  values @RUN_STROBE2@
compose run_strobe3  values @RUN_STROBE3@
compose run_strobe4  values @RUN_STROBE4@
compose run_strobe5  values @RUN_STROBE5@
compose run_read2    values @RUN_READ2@
compose run_read3    values @RUN_READ3@
compose run_read4    values @RUN_READ4@
compose run_read5    values @RUN_READ5@
compose run_first    values @RUN_FIRST@
compose run_second   values @RUN_SECOND@
compose run_window   values @RUN_WINDOW@
compose run_stop     values @RUN_STOP@
compose run_step     values @RUN_STEP@

let high       = @VDD@
let edge       = 0.5n
let trim_step  = @TRIM_STEP@
let period     = @PERIOD@

save v(topp) v(topn) v(vrefp) v(vrefn) v(q_p) v(q_n) v(q_bp) v(q_bn) vsense_dd#branch

foreach run @RUNS@

  * trim code, stepped 1.5 clocks before sampling in the trim-step runs
  let from = run_from[$run]
  let code = run_code[$run]
  let from3 = high*(floor(from/8) - 2*floor(from/16))
  let from2 = high*(floor(from/4) - 2*floor(from/8))
  let from1 = high*(floor(from/2) - 2*floor(from/4))
  let from0 = high*(from - 2*floor(from/2))
  let code3 = high*(floor(code/8) - 2*floor(code/16))
  let code2 = high*(floor(code/4) - 2*floor(code/8))
  let code1 = high*(floor(code/2) - 2*floor(code/4))
  let code0 = high*(code - 2*floor(code/2))
  let step_end = trim_step + edge
  alter @vtrim3[pwl] = [ 0 $&from3 $&trim_step $&from3 $&step_end $&code3 ]
  alter @vtrim2[pwl] = [ 0 $&from2 $&trim_step $&from2 $&step_end $&code2 ]
  alter @vtrim1[pwl] = [ 0 $&from1 $&trim_step $&from1 $&step_end $&code1 ]
  alter @vtrim0[pwl] = [ 0 $&from0 $&trim_step $&from0 $&step_end $&code0 ]

  * tracking
  let tracked = run_tracked[$run]
  let tracked_end = tracked + edge
  alter @vsmp[pwl] = [ 0 $&high $&tracked $&high $&tracked_end 0 ]

  * input of the path
  let level_p = run_vinp[$run]
  let level_n = run_vinn[$run]
  alter vinp dc = $&level_p
  alter vinn dc = $&level_n

  * switchings
  let time = run_swp8[$run]
  let time_end = time + edge
  alter @vswp8[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swn8[$run]
  let time_end = time + edge
  alter @vswn8[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swp7[$run]
  let time_end = time + edge
  alter @vswp7[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swn7[$run]
  let time_end = time + edge
  alter @vswn7[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swp6[$run]
  let time_end = time + edge
  alter @vswp6[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swn6[$run]
  let time_end = time + edge
  alter @vswn6[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swp5[$run]
  let time_end = time + edge
  alter @vswp5[pwl] = [ 0 0 $&time 0 $&time_end $&high ]
  let time = run_swn5[$run]
  let time_end = time + edge
  alter @vswn5[pwl] = [ 0 0 $&time 0 $&time_end $&high ]

  * strobes, each half a clock long
  let r1  = run_strobe1[$run]
  let r2  = run_strobe2[$run]
  let r3  = run_strobe3[$run]
  let r4  = run_strobe4[$run]
  let r5  = run_strobe5[$run]
  let f1  = r1 + period/2
  let f2  = r2 + period/2
  let f3  = r3 + period/2
  let f4  = r4 + period/2
  let f5  = r5 + period/2
  let r1e = r1 + edge
  let r2e = r2 + edge
  let r3e = r3 + edge
  let r4e = r4 + edge
  let r5e = r5 + edge
  let f1e = f1 + edge
  let f2e = f2 + edge
  let f3e = f3 + edge
  let f4e = f4 + edge
  let f5e = f5 + edge
  alter @vclkc[pwl] = [ 0 0 $&r1 0 $&r1e $&high $&f1 $&high $&f1e 0 $&r2 0 $&r2e $&high $&f2 $&high $&f2e 0 $&r3 0 $&r3e $&high $&f3 $&high $&f3e 0 $&r4 0 $&r4e $&high $&f4 $&high $&f4e 0 $&r5 0 $&r5e $&high $&f5 $&high $&f5e 0 ]

  let read2 = run_read2[$run]
  let read3 = run_read3[$run]
  let read4 = run_read4[$run]
  let read5 = run_read5[$run]
  let stop  = run_stop[$run]
  let step  = run_step[$run]
  tran $&step $&stop

  * top-plate difference before strobes 2 to 5
  let top = v(topp) - v(topn)
  let top2 = -100
  let top3 = -100
  let top4 = -100
  let top5 = -100
  let rail_p = -100
  let rail_n = -100
  meas tran top2 find top at=$&read2
  meas tran top3 find top at=$&read3
  meas tran top4 find top at=$&read4
  meas tran top5 find top at=$&read5
  meas tran rail_p find v(vrefp) at=$&read5
  meas tran rail_n find v(vrefn) at=$&read5

  * supply current of the reference network over the 100 ns before the last
  * read, quiescent in a held run
  let supply = -100
  let quiet = read5 - 100n
  meas tran supply avg i(vsense_dd) from=$&quiet to=$&read5

  * rail charges of the first and second switching
  * The MSB bottom plate that a switching has moved to vrefp, botn8 on paths
  * 10 and 11 and botp8 on paths 01 and 00, draws from vrefp, and the other
  * one feeds vrefn.
  let first  = run_first[$run]
  let second = run_second[$run]
  let window_end = run_window[$run]
  let on_p   = run_swn8[$run] lt stop
  let from_p = v(q_p) + on_p*v(q_bn) + (1 - on_p)*v(q_bp)
  let into_n = v(q_n) - on_p*v(q_bp) - (1 - on_p)*v(q_bn)
  let p0 = -100
  let p1 = -100
  let p2 = -100
  let n0 = -100
  let n1 = -100
  let n2 = -100
  meas tran p0 find from_p at=$&first
  meas tran p1 find from_p at=$&second
  meas tran p2 find from_p at=$&window_end
  meas tran n0 find into_n at=$&first
  meas tran n1 find into_n at=$&second
  meas tran n2 find into_n at=$&window_end
  let q1_p = (p1 - p0)*1e-12
  let q1_n = (n1 - n0)*1e-12
  let q2_p = (p2 - p1)*1e-12
  let q2_n = (n2 - n1)*1e-12

  echo "run $run $&top2 $&top3 $&top4 $&top5 $&rail_p $&rail_n $&q1_p $&q1_n $&q2_p $&q2_n $&supply"
  destroy all
end
.endc
.end

#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# adc.tcl   Whole converter on transistors with sar_ctrl in d_cosim
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adcmeas.tcl]
source [file join $root scripts fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "adc: $name is not set"
        exit 2
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder  $::env(SIGNOFF_DIR)
set vdd     $::env(SIGNOFF_VDD)

#------------------------------------------------------------------------------
# bench settings
#------------------------------------------------------------------------------
set period     125e-9
set vrefp_in   1.2
set vrefn_in   0.4
# The run starts from the enabled operating point, because the divider takes
# tens of microseconds to start and its start-up is not what this bench
# measures. Reset is released once the buffers have moved to the top code.
set release    1.5e-6
# sar_ctrl finishes calibrating within 256 clocks of reset release.
set calibrated [expr {$release + 256*$period}]
# Calibration and conversions last whole multiples of eight clocks, so input
# windows of one conversion that start on that grid hold exactly one sampling
# instant, 0.31 or 1.31 us after the window opens.
set window     2e-6
set fractions  {-0.75 -0.5 -0.25 0.03 0.25 0.5 0.75}
set guard      0.25e-6
set logic_high [expr {0.5*$vdd}]
set cosim      [file join $root build cosim sar_ctrl_cosim]

set blocks [list cdac refnet tsar_core]

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "adc: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc deck_top {title} {
    global header netlist root blocks
    set text "* $title\n.include $header\n.include $netlist\n"
    foreach block $blocks {
        append text ".include [file join $root spice $block.spice]\n"
    }
    return $text
}

# runs one deck in the bench folder and returns its log
proc run_deck {name text} {
    global folder
    puts stderr "adc: [clock format [clock seconds] -format %T] $name"
    write_file [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b $name.sp >& $log} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            fail "ngspice failed on $name, see $log"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{\merror\M} {timestep too small} {singular matrix} {meas.*failed}} {
        if {[regexp -line -nocase "^.*$pattern.*$" $text line]} {
            fail "$name: $line (see $log)"
        }
    }
    return $text
}

# runs a plain deck of benches/ with this corner's models and cells
proc run_plain {name} {
    global root header netlist vdd
    set channel [open [file join $root benches $name.sp] r]
    set deck [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set lines [split $deck \n]
    set body [join [lrange $lines 1 end] \n]
    return [run_deck $name "[lindex $lines 0]\n.include $header\n.include $netlist\n.param vdd=$vdd\n$body"]
}

# value of a 'name = number' line of a log
proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        fail "no value of $name in the log"
    }
    if {![string is double -strict $value]} {
        fail "$name is not a number: '$value'"
    }
    return $value
}

# logic-level source driven from a list of {time level} steps
proc pwl {name node steps} {
    global vdd
    set previous 0
    if {[llength $steps] > 0 && [lindex $steps 0 0] == 0} {
        set previous [expr {[lindex $steps 0 1] ? $vdd : 0}]
        set steps [lrange $steps 1 end]
    }
    set points "0 $previous"
    foreach step $steps {
        lassign $step time level
        set value [expr {$level ? $vdd : 0}]
        if {$value != $previous} {
            append points " [format %.4e $time] $previous [format %.4e [expr {$time + 0.2e-9}]] $value"
            set previous $value
        }
    }
    return "V$name $node 0 PWL($points)"
}

set control_names {smp smp_cal clkc swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
    swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 swh trim3 trim2 trim1 trim0}
set data_names {data9 data8 data7 data6 data5 data4 data3 data2 data1 data0}
set status_names {valid cal_done cal_flag}

proc core_line {} {
    return "Xcore vdda 0 vinp vinn vrefp_in vrefn_in vrefp vrefn vcm en\n+ trim3 trim2 trim1 trim0 smp smp_cal\n+ swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0\n+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0\n+ swh clkc cmp tsar_core\n"
}

proc supplies {} {
    global vdd vrefp_in vrefn_in
    return "VDD vdda 0 $vdd
Vrefp_src vrefp_src 0 $vrefp_in
Rrefp_src vrefp_src vrefp_in 100
Vrefn_src vrefn_src 0 $vrefn_in
Rrefn_src vrefn_src vrefn_in 100
* load of the logic input that cmp drives
Ccmp_load cmp 0 2f
"
}

if {![file executable $cosim] && ![file readable $cosim]} {
    fail "the cosimulated logic $cosim is missing; run make first"
}
file copy -force $cosim [file join $folder sar_ctrl_cosim]
# d_cosim loads the compiled logic from the folder it runs in.
cd $folder

#------------------------------------------------------------------------------
# 1. rails at the top code, for the input common mode
#------------------------------------------------------------------------------
set text [deck_top "adc_rails  References at the top code"]
append text [supplies]
append text "Ven en 0 $vdd\n"
foreach bit {3 2 1 0} { append text "Vtrim$bit trim$bit 0 $vdd\n" }
foreach name [lrange $control_names 0 21] { append text "V$name $name 0 0\n" }
append text "Vinp vinp 0 0.8\nVinn vinn 0 0.8\n"
append text [core_line]
# The divider settles over tens of microseconds, so its level is taken from
# the operating point rather than a short transient.
append text ".control
set num_threads=1
op
let vcm_v = v(vcm)
echo \"vcm_v = \$&vcm_v\"
.endc
.end"
set log [run_deck rails $text]
set vcm_top [figure $log vcm_v]

#------------------------------------------------------------------------------
# 2. comparator offset at this corner, no mismatch
#------------------------------------------------------------------------------
set log [run_plain comp_offset]
set offset_mv [figure $log offset_mv]

# bit weights, since a multiplier that ngspice drops would halve a weight
# without an error
set log [run_plain cdac_weights]
set failures {}
set weights {}
for {set bit 8} {$bit >= 0} {incr bit -1} {
    set weight [figure $log weight_b$bit]
    lappend weights $weight
    set ideal [expr {2**$bit}]
    if {abs($weight - $ideal) > max(0.02*$ideal, 0.1)} {
        lappend failures "weight of bit $bit is $weight units, not $ideal"
    }
}
set weight_h [figure $log weight_h]
if {abs($weight_h - 1.0) > 0.1} {
    lappend failures "weight of the terminating unit is $weight_h units, not 1"
}

#------------------------------------------------------------------------------
# 3. calibration and seven DC inputs with sar_ctrl in d_cosim
#------------------------------------------------------------------------------
set full_scale [expr {2*($vrefp_in - $vrefn_in)}]
set starts {}
set pointsp "0 $vcm_top"
set pointsn "0 $vcm_top"
set index 0
foreach fraction $fractions {
    set start [expr {$calibrated + $index*$window}]
    lappend starts [list $start [expr {$start + $window}]]
    set half [expr {0.25*$fraction*$full_scale}]
    set high [expr {$vcm_top + $half}]
    set low  [expr {$vcm_top - $half}]
    append pointsp " [format %.5e $start] [lindex $pointsp end] [format %.5e [expr {$start + 1e-9}]] $high"
    append pointsn " [format %.5e $start] [lindex $pointsn end] [format %.5e [expr {$start + 1e-9}]] $low"
    incr index
}
# The conversion sampled last in the last window is read out 1.3 us later.
set stop [expr {$calibrated + [llength $fractions]*$window + 1e-6}]

set outputs [concat $control_names $data_names $status_names]
set text [deck_top "adc_convert  Calibration and DC conversions"]
append text ".option klu\n"
append text [supplies]
append text "Ven en 0 $vdd
Vclk clk 0 PULSE(0 $vdd 0 1n 1n [expr {$period/2 - 1e-9}] $period)
Vrst rst_n 0 PWL(0 0 $release 0 [expr {$release + 1e-9}] $vdd)
Vinp vinp_src 0 PWL($pointsp)
Vinn vinn_src 0 PWL($pointsn)
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* logic
abridge_in \[clk rst_n cmp\] \[clk_d rst_d cmp_d\] bridge_in
.model bridge_in adc_bridge in_low=$logic_high in_high=$logic_high rise_delay=10p fall_delay=10p
alogic \[clk_d rst_d cmp_d\] \[[join [lmap name $outputs {set name ${name}_d}]]\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"sar_ctrl_cosim\"\] delay=10p
abridge_out \[[join [lmap name $outputs {set name ${name}_d}]]\] \[[join [concat [lmap name $control_names {set name ${name}_b}] $data_names $status_names]]\] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=$vdd t_rise=0.5n t_fall=0.5n
* output resistance of the logic's drivers
"
foreach name $control_names {
    append text "Rdrive_$name ${name}_b $name 1k\n"
}
append text [core_line]
set saved [lmap name [concat {smp} $data_names $status_names {trim3 trim2 trim1 trim0}] {set name v($name)}]
append text ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $saved] v(vrefp) v(vrefn) v(vcm) i(VDD) i(Vrefp_src) i(Vrefn_src)
tran 10n [format %.4e $stop]
meas tran idd avg i(VDD) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran irefp avg i(Vrefp_src) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran irefn avg i(Vrefn_src) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran qdd integ i(VDD) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran qrefp integ i(Vrefp_src) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran qrefn integ i(Vrefn_src) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran vrefp_v avg v(vrefp) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran vrefn_v avg v(vrefn) from=[format %.4e $calibrated] to=[format %.4e $stop]
meas tran vcm_v avg v(vcm) from=[format %.4e $calibrated] to=[format %.4e $stop]
linearize [join $saved]
wrdata convert.tab [join $saved]
.endc
.end"
set convert_log [run_deck convert $text]
set table [::adcmeas::read_table [file join $folder convert.tab]]

# calibration
set done [::adcmeas::edges $table v(cal_done) $logic_high rise]
if {[llength $done] != 1} {
    fail "cal_done rose [llength $done] times"
}
set done [lindex $done 0]
set cycles [expr {round(($done - $release)/$period)}]
if {$done > $calibrated} {
    fail "calibration ended after the conversions began ($cycles cycles)"
}
set flag [expr {[::adcmeas::value_at $table v(cal_flag) $stop] >= $logic_high}]
set cal_code [::adcmeas::word_at $table {v(trim3) v(trim2) v(trim1) v(trim0)} $stop $logic_high]

# codes at each valid pulse, taken 20 ns after it rises
set valid [::adcmeas::edges $table v(valid) $logic_high rise]
set sampled [::adcmeas::edges $table v(smp) $logic_high fall]
set samples {}
set codes {}
foreach time $valid {
    if {$time < $done} { continue }
    set before [lmap edge $sampled {expr {$edge < $time ? $edge : [continue]}}]
    if {$before eq {}} { continue }
    lappend samples [lindex $before end]
    lappend codes [::adcmeas::word_at $table [lmap name $data_names {set name v($name)}] \
        [expr {$time + 20e-9}] $logic_high]
}
set chosen [::adcmeas::codes_in_windows $samples $codes $starts $guard]

# ideal codes from the measured references
set vrefp_v [figure $convert_log vrefp_v]
set vrefn_v [figure $convert_log vrefn_v]
set vcm_v   [figure $convert_log vcm_v]
set lsb [expr {2*($vrefp_v - $vrefn_v)/1024.0}]
set ideal {}
set measured {}
foreach fraction $fractions pair $chosen {
    set difference [expr {0.5*$fraction*$full_scale}]
    lappend ideal [expr {$difference/$lsb - 0.5}]
    lappend measured [expr {[lindex $pair 1] - 512}]
}
if {[catch {::fit::transfer $ideal $measured} result]} {
    puts "codes: $measured"
    fail $result
}
set offset_lsb [dict get $result offset]
# The comparator deck gives the input at which the decision flips, which
# lowers every code by that input.
set expected_lsb [expr {-1e-3*$offset_mv/$lsb}]
# A constant code error, such as units still held after calibration, would
# hide in the line's offset, so the offset must match the comparator's own.
if {[catch {::fit::offset_check $offset_lsb $expected_lsb 2.0} message]} {
    lappend failures $message
}

# analog power delivered by the supply and both reference inputs
set power [expr {-($vdd*[figure $convert_log idd] \
    + $vrefp_in*[figure $convert_log irefp] + $vrefn_in*[figure $convert_log irefn])}]

#------------------------------------------------------------------------------
# 4. critical transition at every trim code
#------------------------------------------------------------------------------
# Decisions 1 then 0 switch the MSB (swn8) and then bit 7 (swp7). The error is
# the top-plate difference at the strobe after the second switching less the
# same difference 2 us later.
# As in sar_ctrl, tracking ends half a clock before the first strobe and each
# switching follows a falling clock edge after the logic's delay.
set tracked 0.6e-6
set delay   2e-9
set first   [expr {$tracked + 0.5*$period}]
set strobe3 [expr {$first + 2*$period}]
set later   [expr {$strobe3 + 2e-6}]
set switch1 [expr {$first + 0.5*$period + $delay}]
set switch2 [expr {$first + 1.5*$period + $delay}]

# All sixteen codes run in one ngspice session, which saves the netlist
# expansion of each run.
proc transition_deck {} {
    global vdd vcm_top period tracked first switch1 switch2 strobe3 later
    set text [deck_top "adc_transition  Critical transition at every code"]
    append text ".option klu\n"
    append text [supplies]
    append text "Ven en 0 $vdd\n"
    foreach bit {3 2 1 0} {
        append text "Vtrim$bit trim$bit 0 0\n"
    }
    set input [expr {63*1.5625e-3/2}]
    append text "Vinp vinp_src 0 [expr {$vcm_top + $input}]\nVinn vinn_src 0 [expr {$vcm_top - $input}]\n"
    append text "Rinp vinp_src vinp 200\nRinn vinn_src vinn 200\n"
    append text "[pwl smp smp [list [list 0 1] [list $tracked 0]]]\n"
    set strobes {}
    for {set k 0} {$k < 3} {incr k} {
        lappend strobes [list [expr {$first + $k*$period}] 1] \
            [list [expr {$first + ($k + 0.5)*$period}] 0]
    }
    append text "[pwl clkc clkc $strobes]\n"
    append text "[pwl swn8 swn8 [list [list $switch1 1]]]\n"
    append text "[pwl swp7 swp7 [list [list $switch2 1]]]\n"
    foreach name {smp_cal swp8 swp6 swp5 swp4 swp3 swp2 swp1 swp0
                  swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 swh} {
        append text "V$name $name 0 0\n"
    }
    append text [core_line]
    set before [expr {$strobe3 - 0.1e-9}]
    append text ".control\nset num_threads=1\n"
    append text "save v(xcore.topp) v(xcore.topn) v(vrefp) v(vrefn) v(xcore.vrefp_dac) v(xcore.vrefn_dac)\n"
    for {set code 0} {$code < 16} {incr code} {
        foreach bit {3 2 1 0} {
            append text "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append text "tran 5n [format %.4e [expr {$later + 10e-9}]]
let top = v(xcore.topp) - v(xcore.topn)
let ip = (v(vrefp) - v(xcore.vrefp_dac))/10
let in = (v(xcore.vrefn_dac) - v(vrefn))/10
meas tran top_strobe find top at=[format %.5e $before]
meas tran top_final find top at=[format %.5e $later]
meas tran rail_p find v(vrefp) at=[format %.5e $later]
meas tran rail_n find v(vrefn) at=[format %.5e $later]
meas tran qp1 integ ip from=[format %.5e [expr {$switch1 - 1e-9}]] to=[format %.5e [expr {$switch2 - 1e-9}]]
meas tran qp2 integ ip from=[format %.5e [expr {$switch2 - 1e-9}]] to=[format %.5e $before]
meas tran qn2 integ in from=[format %.5e [expr {$switch2 - 1e-9}]] to=[format %.5e $before]
echo \"sweep $code \$&top_strobe \$&top_final \$&qp1 \$&qp2 \$&qn2 \$&rail_p \$&rail_n\"
destroy all
"
    }
    append text ".endc\n.end"
    return $text
}

set log [run_deck transition [transition_deck]]
set errors {}
set charges {}
for {set code 0} {$code < 16} {incr code} {
    if {![regexp -line "^sweep $code (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\\s*$" $log -> \
            strobe final qp1 qp2 qn2 railp railn]} {
        fail "no sweep result for code $code"
    }
    foreach value [list $strobe $final $qp1 $qp2 $qn2 $railp $railn] {
        if {![string is double -strict $value]} {
            fail "sweep result for code $code is not a number: '$value'"
        }
    }
    set error [expr {abs($strobe - $final)/(2*($railp - $railn)/1024.0)}]
    lappend errors $error
    lappend charges [list [expr {1e12*$qp1}] [expr {1e12*$qp2}] [expr {1e12*$qn2}]]
    set rails($code) [list $railp $railn]
    puts [format "transition code %2d: error %.3f LSB, charge %.4f then %.4f pC from vrefp, %.4f pC into vrefn" \
        $code $error [expr {1e12*$qp1}] [expr {1e12*$qp2}] [expr {1e12*$qn2}]]
}
set settle [lindex $errors $cal_code]
lassign [lindex $charges $cal_code] charge_p1 charge_p charge_n
set lowest 16
for {set code 15} {$code >= 0} {incr code -1} {
    if {[lindex $errors $code] < 1.0} {
        set lowest $code
    }
}

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
puts "bit weights, b8 to b0 then the terminating unit: $weights $weight_h"
puts "codes: $measured"
puts "ideal: [lmap value $ideal {format %.2f $value}]"
puts [format "error_lsb = %.3f" [dict get $result error_lsb]]
puts [format "gain_error_pct = %.3f" [dict get $result gain_error_pct]]
puts [format "offset_lsb = %.3f" $offset_lsb]
puts [format "comparator_offset_lsb = %.3f" $expected_lsb]
puts [format "power_uw = %.3f" [expr {1e6*$power}]]
puts [format "cal_code = %d" $cal_code]
puts [format "cal_cycles = %d" $cycles]
puts [format "cal_flag = %d" $flag]
puts [format "settle_lsb = %.3f" $settle]
puts [format "lowest_code = %d" $lowest]
puts [format "vrefp_v = %.4f" $vrefp_v]
puts [format "vrefn_v = %.4f" $vrefn_v]
puts [format "vcm_v = %.4f" $vcm_v]
foreach code {0 15} {
    puts [format "vrefp_code${code}_v = %.4f" [lindex $rails($code) 0]]
    puts [format "vrefn_code${code}_v = %.4f" [lindex $rails($code) 1]]
}
puts [format "charge_vdda_nc = %.4f" [expr {-1e9*[figure $convert_log qdd]}]]
puts [format "charge_vrefp_in_nc = %.4f" [expr {-1e9*[figure $convert_log qrefp]}]]
puts [format "charge_vrefn_in_nc = %.4f" [expr {-1e9*[figure $convert_log qrefn]}]]
puts [format "charge_vrefp_pc = %.4f" $charge_p]
puts [format "charge_vrefn_pc = %.4f" $charge_n]

foreach message $failures {
    puts stderr "adc: $message"
}
if {[llength $failures] > 0} {
    exit 1
}

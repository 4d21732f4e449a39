#------------------------------------------------------------------------------
# fit.tcl   Straight-line fit of output codes against ideal codes
#------------------------------------------------------------------------------
package provide fit 1.0

namespace eval ::fit {
    variable gain_low  0.9
    variable gain_high 1.2
}

proc ::fit::Numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fit: $name holds a value that is not a number: '$value'"
        }
    }
}

# least-squares line, returns gain offset
proc ::fit::line {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "fit::line needs two equal lists of at least two points"
    }
    Numbers ideal $xs
    Numbers code $ys

    # sums
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set spread [expr {$count*$sxx - $sx*$sx}]
    if {abs($spread) < 1e-12} {
        error "fit::line needs at least two distinct ideal codes"
    }
    set gain [expr {($count*$sxy - $sx*$sy)/$spread}]
    set offset [expr {($sy - $gain*$sx)/$count}]
    return [list $gain $offset]
}

# largest residual magnitude from the line
proc ::fit::worst {xs ys gain offset} {
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($gain*$x + $offset))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return $worst
}

# fit of a converter transfer, refusing a gain that can only be a fault
proc ::fit::transfer {ideal codes} {
    variable gain_low
    variable gain_high
    lassign [line $ideal $codes] gain offset

    # A swapped input fits with gain -1 and a doubled DAC step with 0.5,
    # both with no residual, so such gains are refused rather than fitted.
    if {$gain < $gain_low || $gain > $gain_high} {
        error [format "fit: gain %.4f is outside %.1f to %.1f" \
            $gain $gain_low $gain_high]
    }
    set error_lsb [worst $ideal $codes $gain $offset]
    return [dict create gain $gain offset $offset error_lsb $error_lsb \
        gain_error_pct [expr {100.0*($gain - 1.0)}]]
}

# offset of the line at mid-scale against an expected offset
proc ::fit::offset_check {fitted expected limit} {
    Numbers offset [list $fitted $expected $limit]
    set distance [expr {abs($fitted - $expected)}]
    if {$distance > $limit} {
        error [format "fit: offset %.2f LSB lies %.2f LSB from the expected %.2f LSB" \
            $fitted $distance $expected]
    }
    return $distance
}

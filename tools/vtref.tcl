# Threshold-voltage reference: least-squares line of sqrt(I) on VGS

namespace eval vtref {
    namespace export fit read_sweep
    variable points 21
}

# Raise an error with the tool's name in front
proc vtref::fail {message} {
    return -code error "vtref: $message"
}

# Check that every element is a finite number
proc vtref::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
            fail "$what holds a value that is not a finite number: '$value'"
        }
    }
}

# Interpolate y at x on a table sorted by x
proc vtref::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys $i]
            set y1 [lindex $ys [expr {$i + 1}]]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    fail "$x lies outside the table ([lindex $xs 0] to [lindex $xs end])"
}

# Fit the reference line; vgs and current are lists of equal length in any
# order, id is the delivered current. Returns a dict with vt, slope, vgs1, vgs2.
proc vtref::fit {vgs current id {count {}}} {
    variable points
    if {$count eq ""} {
        set count $points
    }

    # Check the input
    if {[llength $vgs] != [llength $current]} {
        fail "sweep has [llength $vgs] voltages but [llength $current] currents"
    }
    if {[llength $vgs] < 5} {
        fail "sweep has [llength $vgs] points, at least 5 are needed"
    }
    check_numbers $vgs "sweep voltage"
    check_numbers $current "sweep current"
    check_numbers [list $id] "delivered current"
    if {$id <= 0} {
        fail "delivered current must be positive, got $id"
    }
    if {$count < 3} {
        fail "at least 3 fit points are needed, got $count"
    }

    # Sort by VGS and take sqrt(I), which must rise with VGS
    set pairs {}
    foreach v $vgs i $current {
        lappend pairs [list $v $i]
    }
    set pairs [lsort -real -index 0 $pairs]
    set xs {}
    set roots {}
    set previous -Inf
    foreach pair $pairs {
        lassign $pair v i
        if {$i < 0} {
            set i 0.0
        }
        set root [expr {sqrt($i)}]
        if {$root < $previous} {
            fail "current falls as VGS rises near VGS = $v"
        }
        set previous $root
        lappend xs $v
        lappend roots $root
    }

    # The sweep must span ID to 4 ID; sqrt(I) rises, so its ends bound it
    set low [expr {[lindex $roots 0] ** 2}]
    set high [expr {[lindex $roots end] ** 2}]
    if {sqrt($id) < [lindex $roots 0]} {
        fail [format "the sweep starts at %.3f uA, above ID = %.3f uA;\
            ID lies outside the table" [expr {1e6 * $low}] [expr {1e6 * $id}]]
    }
    if {sqrt(4.0 * $id) > [lindex $roots end]} {
        fail [format "the sweep reaches %.3f uA, below 4 ID = %.3f uA;\
            4 ID lies outside the table" [expr {1e6 * $high}] [expr {4e6 * $id}]]
    }

    # Find VGS at ID and at 4 ID
    set vgs1 [interpolate $roots $xs [expr {sqrt($id)}]]
    set vgs2 [interpolate $roots $xs [expr {sqrt(4.0 * $id)}]]

    # Fit over points evenly spaced in VGS
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$vgs1 + ($vgs2 - $vgs1) * $k / ($count - 1.0)}]
        set y [interpolate $xs $roots $x]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        fail "VGS at ID equals VGS at 4 ID, so no line can be fitted"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$slope <= 0} {
        fail "fitted slope is not positive"
    }
    return [dict create vt [expr {-$intercept / $slope}] slope $slope \
                vgs1 $vgs1 vgs2 $vgs2]
}

# Read an ngspice wrdata file of the pairs (time, vgs) and (time, current),
# keeping the rows from tmin on. Returns a dict with vgs and current lists.
proc vtref::read_sweep {path {tmin -Inf}} {
    if {![file isfile $path]} {
        fail "no sweep file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set vgs {}
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$path line $number: expected 4 columns, found [llength $fields]"
        }
        check_numbers $fields "$path line $number"
        lassign $fields time v time2 i
        if {$time >= $tmin} {
            lappend vgs $v
            lappend current $i
        }
    }
    if {[llength $vgs] == 0} {
        fail "$path holds no sweep rows from t = $tmin on"
    }
    return [dict create vgs $vgs current $current]
}

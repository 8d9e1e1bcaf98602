# Complex arithmetic on {real imaginary} pairs, as ngspice writes AC values

namespace eval complex {}

proc complex::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex::negate {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

proc complex::multiply {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    list [expr {$a_real * $b_real - $a_imaginary * $b_imaginary}] \
        [expr {$a_real * $b_imaginary + $a_imaginary * $b_real}]
}

proc complex::divide {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    set denominator [expr {$b_real * $b_real + $b_imaginary * $b_imaginary}]
    if {$denominator == 0} {
        return -code error "complex division by zero"
    }
    list [expr {($a_real * $b_real + $a_imaginary * $b_imaginary) / $denominator}] \
        [expr {($a_imaginary * $b_real - $a_real * $b_imaginary) / $denominator}]
}

proc complex::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc complex::phase_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}
}

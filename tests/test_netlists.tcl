# ---------------------------------------------------------------------------
# test_netlists.tcl  generated netlists match their generators
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# trim DAC
test netlist-1.1 {committed trim DAC netlist equals its generator's output} -body {
    set generated [exec [info nameofexecutable] [file join $root scripts trim_dac.tcl]]
    expr {"$generated\n" eq [read_file [file join $root circuits trim_dac.spice]]}
} -result 1

test netlist-1.2 {every trim weight has its unit count} -body {
    set text [read_file [file join $root circuits trim_dac.spice]]
    lmap bit {4 3 2 1 0} {
        llength [regexp -all -inline -line "^xu${bit}_\\d+ " $text]
    }
} -result {16 8 4 2 1}

# first integrator's array against the loop sizes
proc loop_sizes {} {
    set sizes {}
    foreach {- name value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)} [read_file [file join $::root circuits loop_sizes.spice]]] {
        dict set sizes $name $value
    }
    return $sizes
}

proc array_capacitance {prefix} {
    set total 0.0
    set text [read_file [file join $::root circuits capacitor_array.spice]]
    foreach {- w l} [regexp -all -inline -line "^x${prefix}\\d* .*cap_mim_m3_1 w=(\\S+) l=(\\S+)" $text] {
        set total [expr {$total + $w * $l / 500.0}]
    }
    return $total
}

proc array_switch {name} {
    set text [read_file [file join $::root circuits capacitor_array.spice]]
    regexp -line "^$name .* switch wn=(\\S+)\\s+wp=(\\S+)" $text -> wn wp
    list $wn $wp
}

test netlist-2.1 {the array's units add up to the loop capacitors within 0.1 %} -body {
    set sizes [loop_sizes]
    lmap {prefix name} {csp cs1_pf csn cs1_pf cip ci1_pf cin ci1_pf clp cl1_pf cln cl1_pf} {
        expr {abs([array_capacitance $prefix] / [dict get $sizes $name] - 1) < 1e-3}
    }
} -result {1 1 1 1 1 1}

test netlist-2.2 {the array's switches have the loop's widths} -body {
    set sizes [loop_sizes]
    lmap {name n p} {xrightp w_right1 w_right1 xsump w_sum1n w_sum1p xresetp w_reset1 w_reset1} {
        expr {[array_switch $name] eq [list [dict get $sizes $n] [dict get $sizes $p]]}
    }
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]

# ---------------------------------------------------------------------------
# model_bench.tcl  block runs, transistor loop and model runs
# ---------------------------------------------------------------------------
set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder measure.tcl]

namespace eval model_bench {
    variable usage {usage: tclsh scripts/model_bench.tcl BENCH
  modulator     transistor modulator, mean and power, and the model over the same 200 counted cycles
  sndr          model over 65,536 cycles, -6 dBFS sine and the maximum stable input, SNDR in
                4 to 500 Hz; recovery from an overload
  sweep         model SNDR against input level, one line a level, and the maximum stable input
  calibration   this sample's offset at every trim code, calibration logic around the model
Run by signoff in the run folder's environment (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_TEMP, SIGNOFF_VDD).}

    variable root [file dirname $::script_folder]
    variable period 3.90625e-6

    # Debian's own Python, which carries numpy
    variable python /usr/bin/python3

    # modulator deck: RESET falls at 8 T, cycles 28 to 227 are counted
    variable first_counted 28
    variable counted       200
    variable dc_input      0.3

    # SNDR record, levels in dBFS of the 0.6 V differential full scale
    variable full_scale    0.6
    variable record_cycles 65536
    variable record_skip   1024
    variable record_bin    23
    variable sweep_levels  {-80 -60 -40 -30 -20 -12}

    # decimation filter word at +full scale
    variable word_full_scale 1048576

    # The datasheet's maximum stable input, which the sndr bench checks at
    # every corner. The sweep finds it on a grid from -6 dBFS.
    variable stable_input_dbfs -1.0
    variable stable_grid_db    0.5
    variable stable_top_dbfs   1.0
    variable stable_sndr_db    80.0

    # Overload of 1.5 times full scale, then the input at zero
    variable overload_v      0.9
    variable overload_cycles 1000
    variable recovery_cycles 1000
    variable recovery_window 64
    variable recovery_band   0.05

    # DC sweep of the OTAs for their gain against swing, the target to a
    # little past VDD, where the gain has fallen under one
    variable swing_step   0.02
    variable swing_beyond 0.15
}

# ---------------------------------------------------------------------------
# Environment and files
# ---------------------------------------------------------------------------

proc model_bench::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $env($name)
}

proc model_bench::path {name} {
    return [file join [setting SIGNOFF_DIR] $name]
}

proc model_bench::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc model_bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------------------
# Decks from the project's benches
# ---------------------------------------------------------------------------

# A bench deck is split into its netlist and its control block. The netlist
# is kept, with the run folder's header and cells in front, or has lines
# replaced, and the control block is kept, replaced, or has lines put at its
# top and bottom.
proc model_bench::write_deck {name template args} {
    variable root
    array set option {-control "" -top "" -bottom "" -replace {} -netlist {}}
    array set option $args

    set lines [split [read_file [file join $root benches $template]] \n]
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    set stop  [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$start < 1 || $stop < $start} {
        error "$template: no .control block"
    }

    set body {}
    foreach line [lrange $lines 1 $start-1] {
        regsub {^\.include\s+\.\./} $line ".include $root/" line
        lappend body $line
    }
    foreach {pattern replacement} $option(-netlist) {
        set index [lsearch -regexp $body $pattern]
        if {$index < 0} {
            error "$template: no line of its netlist matches \"$pattern\""
        }
        lset body $index [regsub -- $pattern [lindex $body $index] $replacement]
    }
    set control [join [lrange $lines $start+1 $stop-1] \n]
    if {$option(-control) ne ""} {
        set control $option(-control)
    }
    foreach {pattern replacement} $option(-replace) {
        if {![regsub -line -- $pattern $control $replacement control]} {
            error "$template: no line of its control block matches \"$pattern\""
        }
    }

    set text "Argetta model bench, $name from $template\n"
    append text ".include [setting SIGNOFF_HEADER]\n"
    append text ".include [setting SIGNOFF_NETLIST]\n"
    append text [join $body \n] \n
    append text ".control\n"
    if {$option(-top) ne ""} {
        append text $option(-top) \n
    }
    append text $control \n
    if {$option(-bottom) ne ""} {
        append text $option(-bottom) \n
    }
    append text ".endc\n.end\n"
    write_file [path $name.sp] $text
}

# Runs one deck in the run folder. Any error line, abort or missing output
# fails the bench, and every output is removed before the run.
proc model_bench::run_deck {name outputs} {
    foreach output $outputs {
        file delete -force [path $output]
    }
    set log [path $name.log]
    set here [pwd]
    cd [setting SIGNOFF_DIR]
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: $message (see $log)"
    }
    set text [read_file $log]
    foreach pattern {{(?n)^\s*Error} {simulation\(s\) aborted} {Timestep too small} {(?i)singular matrix}} {
        if {[regexp -- $pattern $text]} {
            error "$name.sp: ngspice reports \"[string trim [lindex [regexp -inline -- "(?n)^.*$pattern.*$" $text] 0]]\" (see $log)"
        }
    }
    foreach output $outputs {
        if {![file isfile [path $output]]} {
            error "$name.sp wrote no $output (see $log)"
        }
    }
    return $text
}

# A ".param NAME = VALUE" line of a bench deck, the one place that gives it
proc model_bench::deck_parameter {template name} {
    variable root
    set text [read_file [file join $root benches $template]]
    set found [regexp -all -inline -line -- "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "$template: .param $name given [expr {[llength $found] / 2}] times, once expected"
    }
    return [measure::number [lindex $found 1] "$template $name"]
}

# "name = value" lines that ngspice printed, for the names asked for.
proc model_bench::printed {text names deck} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line -- "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "$deck: $name printed [expr {[llength $found] / 2}] times, once expected"
        }
        lappend values [measure::number [lindex $found 1] "$deck $name"]
    }
    return $values
}

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

# OTA2's offset, and each OTA's gain against swing and output limit. Each
# servo target is ramped out from balance over 4 s in a transient, a DC
# sweep in effect, since the outputs move at 0.5 V/s and the OTA's input
# lags by about 0.05 uV. A DC sweep needs gmin stepping at every point under
# the run folder's HSPICE-compatible setting, about 170 s a run against 7 s.
proc model_bench::gains {} {
    variable swing_step
    variable swing_beyond
    set target [format %.2f [expr {[setting SIGNOFF_VDD] + $swing_beyond}]]
    set control "set num_threads=1
set appendwrite
op
let offset2_v = v(sweep2)
print offset2_v"
    foreach stage {1 2} source {vtarget vtarget2} output {{outp outn sweep} {outp2 outn2 sweep2}} {
        lassign $output plus minus input
        foreach end [list $target -$target] {
            append control "
alter @$source\[pwl\] = \[ 0 0 4 $end \]
tran 160m 4 160m 160m
let vod = v($plus) - v($minus)
wrdata swing$stage.txt vod v($input)"
        }
    }
    write_deck gains integrator.sp -control $control -netlist {
        {^vtarget\s+target\s+0\s+0$}    {vtarget target 0 dc 0 pwl(0 0 4 0)}
        {^vtarget2\s+target2\s+0\s+0$}  {vtarget2 target2 0 dc 0 pwl(0 0 4 0)}
    }
    lassign [printed [run_deck gains {swing1.txt swing2.txt}] offset2_v gains.sp] offset2

    set parameters [list offset2_v $offset2 swing_step_v $swing_step]
    foreach stage {1 2} {
        lassign [measure::swing_table [path swing$stage.txt] $swing_step] limit gains
        lappend parameters limit${stage}_v $limit swing${stage}_points [llength $gains]
        set k 0
        foreach gain $gains {
            lappend parameters [format gain%d_swing%03d $stage $k] $gain
            incr k
        }
    }
    return $parameters
}

# Offset at every trim code, with the trim bench's own DC loop
proc model_bench::trim {} {
    set codes {}
    for {set value 0} {$value < 32} {incr value} {
        lappend codes [format %05b $value]
    }
    write_deck table trim.sp -replace [list {^foreach code .*$} "foreach code $codes"]
    run_deck table trim.txt
    lassign [measure::trim_table [path trim.txt]] table step_max
    set parameters {}
    set code 0
    foreach offset $table {
        lappend parameters [format trim%02d_v $code] $offset
        incr code
    }
    return [list $parameters $step_max]
}

# The settling bench's phase-2 step, with the phase-2 drives saved. The
# transfer is taken against the ratio of the capacitors at the corner.
proc model_bench::settling {capacitors} {
    variable period
    write_deck step settling.sp -top "save v(p2) v(p2d)" \
        -bottom "wrdata phase.txt v(p2)\nwrdata phased.txt v(p2d)\nprint step_drive"
    lassign [printed [run_deck step {settle.txt phase.txt phased.txt}] step_drive settling.sp] drive

    # The step's phase 2 follows the phase 1 that starts at 7 T.
    set level [expr {[setting SIGNOFF_VDD] / 2.0}]
    lassign [measure::phase_window [path phase.txt]  $level [expr {7.25 * $period}]] rise fall
    lassign [measure::phase_window [path phased.txt] $level [expr {7.25 * $period}]] rise_delayed fall_delayed
    set start [expr {max($rise, $rise_delayed)}]
    set end   [expr {min($fall, $fall_delayed)}]
    lassign [measure::step_response [path settle.txt] $start $end] tau slew kick size
    set nominal [expr {[dict get $capacitors cs1_f] / [dict get $capacitors ci1_f] * $drive}]
    return [list tau1_s $tau slew1_vps $slew kick1 $kick settle_time_s [expr {$end - $start}] \
        scale1 [expr {$size / $nominal}]]
}

proc model_bench::comparator {} {
    write_deck decisions comparator_offset.sp
    run_deck decisions comparator.txt
    return [list comparator_offset_v [measure::comparator_offset [path comparator.txt]]]
}

# OTA1's phase-2 loop from the stability deck (copy b), its differential
# probes alone. Its sampled white noise has the band of that loop, pi/2
# times the crossover, which the step's tail does not give where the step
# overshoots the 0.3 % band.
proc model_bench::bandwidth {} {
    set control {set num_threads=1
op
alter vzpb acmag = 1
alter vznb acmag = 1
alter vznb acphase = 180
ac dec 20 100 1g
let tv_b = -(v(s1pb) - v(s1nb))/(v(g1pb) - v(g1nb))
wrdata dm_tv_b.txt tv_b
alter vzpb acmag = 0
alter vznb acmag = 0
alter izpb acmag = 1
alter iznb acmag = 1
alter iznb acphase = 180
ac dec 20 100 1g
let forward = (i(vznb) - i(vzpb))/2
let ti_b = (1 - forward)/forward
wrdata dm_ti_b.txt ti_b}
    write_deck bandwidth stability.sp -control $control
    run_deck bandwidth {dm_tv_b.txt dm_ti_b.txt}
    set crossing [lindex [measure::loop phase2_dm [path dm_tv_b.txt] [path dm_ti_b.txt]] 3]
    return [list noise_tau1_s [expr {1.0 / (2.0 * acos(-1) * $crossing)}]]
}

# OTA1 densities from the noise bench at its worse end code, as its post
# command picks them, flicker as S(f) = K/f over 4 to 500 Hz
proc model_bench::noise {} {
    write_deck density noise.sp
    run_deck density {thermal.txt flicker.txt}
    set thermal_nv [lindex [measure::worst thermal_nv @[path thermal.txt]] 1]
    set flicker_uv [lindex [measure::worst flicker_uv @[path flicker.txt]] 1]
    set white   [expr {1e-9 * $thermal_nv}]
    set in_band [expr {pow(1e-6 * $flicker_uv, 2) - $white * $white * (500.0 - 4.0)}]
    if {$in_band <= 0} {
        error "density.sp: no flicker above the white density in 4 to 500 Hz"
    }
    return [list ota1_white_v $white ota1_flicker_v2 [expr {$in_band / log(500.0 / 4.0)}]]
}

proc model_bench::capacitors {} {
    write_deck capacitance capacitors.sp
    set names {cs1_f ci1_f cs2_f cd2_f ci2_f}
    set parameters {}
    foreach name $names value [printed [run_deck capacitance {}] $names capacitors.sp] {
        lappend parameters $name $value
    }
    return $parameters
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

proc model_bench::write_parameters {name parameters} {
    set text ""
    foreach {key value} $parameters {
        append text [format "%-20s %.9g\n" $key $value]
    }
    write_file [path $name] $text
}

proc model_bench::compile {top sources} {
    variable root
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] -s $top -o [path $top.vvp] {*}$files 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
}

# Runs a compiled bench and returns what it printed.
proc model_bench::run_bench {top arguments} {
    set log [path $top.log]
    if {[catch {exec vvp -n [path $top.vvp] {*}$arguments > $log 2>@1} message]} {
        error "vvp failed on $top: $message (see $log)"
    }
    set text [read_file $log]
    if {[regexp -line {^(FATAL|ERROR).*$} $text line]} {
        error "$top: $line (see $log)"
    }
    return $text
}

# The same, for the "name = value" lines asked for
proc model_bench::simulate {top arguments names} {
    return [printed [run_bench $top $arguments] $names $top]
}

proc model_bench::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The mismatch sample's seed, or 1 at a corner without samples
proc model_bench::sample_seed {} {
    global env
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        return $env(SIGNOFF_SEED)
    }
    return 1
}

proc model_bench::temperature {} {
    return [expr {[setting SIGNOFF_TEMP] + 273.15}]
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# The transistor modulator from its supply ramp: mean of the 200 counted
# cycles, supply power and pin current as the deck prints them. The model
# then counts the same 200 cycles from the transistor run's integrator states
# at the first of them, noiseless as the transient is.
proc model_bench::modulator {} {
    variable period
    variable first_counted
    variable counted
    variable dc_input

    set capacitors [capacitors]
    set parameters [concat [gains] [lindex [trim] 0] [settling $capacitors] [comparator] $capacitors]

    write_deck loop modulator.sp \
        -top "save v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)" \
        -bottom "let x1 = v(xmod.o1p) - v(xmod.o1n)\nlet x2 = v(xmod.o2p) - v(xmod.o2n)\nwrdata states.txt dout_share x1 x2"
    set text [run_deck loop {dout.txt states.txt}]
    lassign [printed $text {supply_uw pin_current_ua} modulator.sp] supply_uw pin_current_ua
    set first [expr {($first_counted + 0.25) * $period}]
    lassign [measure::bitmean mean [path dout.txt] $first $period $counted 0.5] - mean
    set states [measure::loop_states [path states.txt] $first $period $counted 0.5]

    # With +0.3 V in, the first integrator falls by a1 times 0.3 V on a +1
    # and rises by a1 times 0.9 V on a -1, so a step of the wrong sign is a
    # bit that the DAC took against the stored one.
    set bit_errors 0
    foreach state [lrange $states 0 end-1] next [lrange $states 1 end] {
        set step [expr {[lindex $next 1] - [lindex $state 1]}]
        if {($step > 0) != ([lindex $state 0] < 0)} {
            incr bit_errors
        }
    }
    lassign [lindex $states 0] - x1 x2
    lappend parameters x1_start $x1 x2_start $x2
    write_parameters modulator.params $parameters

    compile loop_tb {benches/loop_tb.sv model/argetta_model.sv}
    lassign [simulate loop_tb [list +model_params=[path modulator.params] +cycles=$counted +dc=$dc_input] mean] mean_model

    emit mean $mean
    emit supply_uw $supply_uw
    emit pin_current_ua $pin_current_ua
    emit mean_model $mean_model
    emit mean_error [expr {$mean_model - $mean}]
    emit loop_bit_errors $bit_errors
}

proc model_bench::noisy_parameters {} {
    set capacitors [capacitors]
    return [concat [gains] [lindex [trim] 0] [settling $capacitors] [comparator] [noise] [bandwidth] $capacitors \
        [list temperature_k [temperature] seed 1]]
}

proc model_bench::amplitude {level} {
    variable full_scale
    return [expr {$full_scale * pow(10.0, $level / 20.0)}]
}

# One record at one level. Returns the SNDR, the tone's level and the swings.
proc model_bench::record {name level parameters} {
    variable record_cycles
    variable record_skip
    variable record_bin
    write_parameters $name.params $parameters
    set arguments [list +model_params=[path $name.params] +cycles=$record_cycles +skip=$record_skip \
        +amplitude=[amplitude $level] +bin=$record_bin +bits=[path $name.bits]]
    lassign [simulate loop_tb $arguments {x1_peak_v x2_peak_v}] x1_peak x2_peak

    set output [spectrum $name --tone --spectrum [path $name.spectrum] --points 400 [path $name.bits]]
    lassign [printed $output {sndr_db signal_dbfs} "spectrum of $name"] sndr signal
    return [list $sndr $signal $x1_peak $x2_peak]
}

proc model_bench::spectrum {name args} {
    variable root
    variable python
    if {[catch {exec $python [file join $root scripts spectrum.py] {*}$args} output]} {
        error "spectrum of $name: $output"
    }
    return $output
}

# Words of the decimation filter from a bitstream, with the mean word
proc model_bench::words {name} {
    lassign [simulate decimator_tb [list +bits=[path $name.bits] +words=[path $name.words]] \
        {decimator_failures word_mean}] failures mean
    if {$failures != 0} {
        error "decimator_tb: $failures failures on $name.bits (see [path decimator_tb.log])"
    }
    return $mean
}

# SNDR of the filter's words from a bitstream, the filter compiled before
proc model_bench::words_sndr {name} {
    variable word_full_scale
    words $name
    set output [spectrum $name.words --words --full-scale $word_full_scale --fs 2000 --tone [path $name.words]]
    return [lindex [printed $output sndr_db "spectrum of $name.words"] 0]
}

# The filter's words from the -6 dBFS record against its bits, and the mean
# word at the DC input of the modulator bench. The impulse response is exact
# arithmetic, the same at every corner, so it is taken at tt alone.
proc model_bench::decimate {sndr parameters} {
    variable root
    variable python
    variable dc_input
    variable full_scale
    variable word_full_scale
    variable record_skip
    compile decimator_tb {benches/decimator_tb.sv rtl/decimator.sv}

    set words_sndr [words_sndr record]
    emit words_sndr_db $words_sndr
    emit words_loss_db [expr {$sndr - $words_sndr}]

    write_parameters dc.params $parameters
    simulate loop_tb [list +model_params=[path dc.params] +cycles=16384 +skip=$record_skip \
        +dc=$dc_input +bits=[path dc.bits]] mean
    set ideal [expr {$word_full_scale * $dc_input / $full_scale}]
    emit words_dc_error_pct [expr {100.0 * ([words dc] / $ideal - 1.0)}]

    if {[setting SIGNOFF_CORNER] eq "tt"} {
        lassign [simulate decimator_tb [list +impulse +response=[path response.txt]] decimator_failures] failures
        if {$failures != 0} {
            error "decimator_tb: $failures failures on the impulses (see [path decimator_tb.log])"
        }
        set script [file join $root scripts response.py]
        if {[catch {exec $python $script --full-scale $word_full_scale [path response.txt]} output]} {
            error "response of the filter: $output"
        }
        lassign [printed $output {ripple_db stop_db} "response of the filter"] ripple stop
        emit filter_ripple_db $ripple
        emit filter_stop_db $stop
    }
}

# Whether a record counts as stable: SNDR at the specification's 80 dB and
# neither integrator at its output limit. Past that level the SNDR falls
# away as the second integrator's swing grows.
proc model_bench::stable {result parameters} {
    variable stable_sndr_db
    lassign $result sndr - x1_peak x2_peak
    set p [dict create {*}$parameters]
    return [expr {$sndr >= $stable_sndr_db && $x1_peak < [dict get $p limit1_v] && $x2_peak < [dict get $p limit2_v]}]
}

# Cycles for the bitstream's running mean to return to zero after the
# overload is removed, with the input at zero
proc model_bench::overload {parameters} {
    variable overload_v
    variable overload_cycles
    variable recovery_cycles
    variable recovery_window
    variable recovery_band
    write_parameters overload.params $parameters
    simulate loop_tb [list +model_params=[path overload.params] +skip=$overload_cycles +overload=$overload_v \
        +cycles=$recovery_cycles +dc=0 +bits=[path overload.bits]] mean
    return [measure::recovery [path overload.bits] $recovery_window $recovery_band]
}

proc model_bench::sndr {} {
    variable stable_input_dbfs
    set parameters [noisy_parameters]
    compile loop_tb {benches/loop_tb.sv model/argetta_model.sv}
    lassign [record record -6.0206 $parameters] sndr signal x1_peak x2_peak
    emit sndr_db $sndr
    emit signal_dbfs $signal
    emit x1_peak_v $x1_peak
    emit x2_peak_v $x2_peak
    decimate $sndr $parameters

    # The datasheet's maximum stable input, and the margin of its peak swings
    # to the swings at which the integrator bench checks both OTAs
    set top [record stable $stable_input_dbfs $parameters]
    lassign $top stable_sndr - stable_x1 stable_x2
    emit stable_sndr_db $stable_sndr
    emit stable_x1_peak_v $stable_x1
    emit stable_x2_peak_v $stable_x2
    emit swing1_margin_v [expr {[deck_parameter integrator.sp swing1] - $stable_x1}]
    emit swing2_margin_v [expr {[deck_parameter integrator.sp swing2] - $stable_x2}]
    emit recovery_cycles [overload $parameters]

    # In-band noise by source at the input, from the same parameters, and the
    # record again without noise for quantization and distortion alone
    set boltzmann 1.380649e-23
    set oversampling 256.0
    set p [dict create {*}$parameters]
    emit ktc_uv [expr {1e6 * sqrt(4 * $boltzmann * [dict get $p temperature_k] / [dict get $p cs1_f] / $oversampling)}]
    emit thermal_uv [expr {1e6 * [dict get $p ota1_white_v] / sqrt(4 * [dict get $p noise_tau1_s] * $oversampling)}]
    emit flicker_uv [expr {1e6 * sqrt([dict get $p ota1_flicker_v2] * log(500.0 / 4.0))}]
    set quiet {}
    foreach {key value} $parameters {
        if {$key ni {temperature_k ota1_white_v noise_tau1_s ota1_flicker_v2 seed}} {
            lappend quiet $key $value
        }
    }
    lassign [record quiet -6.0206 $quiet] noiseless
    emit noiseless_sndr_db $noiseless
}

# SNDR against level for the datasheet, then up from -6 dBFS on the stable
# grid until a record is not stable. The last stable level is the maximum
# stable input at this corner. sweep.txt holds "dBFS dB dB" up to it, the
# bitstream's SNDR and that of the filter's words from the same bits, and
# swings.txt "dBFS V V", the peak swings of both integrators on the grid.
proc model_bench::sweep {} {
    variable sweep_levels
    variable stable_grid_db
    variable stable_top_dbfs
    set parameters [noisy_parameters]
    compile loop_tb {benches/loop_tb.sv model/argetta_model.sv}
    compile decimator_tb {benches/decimator_tb.sv rtl/decimator.sv}
    set text ""
    foreach level $sweep_levels {
        lassign [record level$level $level $parameters] sndr
        append text [format "%g %.2f %.2f\n" $level $sndr [words_sndr level$level]]
    }

    set stable_level {}
    set best 0.0
    set swings ""
    for {set step 0} {-6.0 + $step * $stable_grid_db <= $stable_top_dbfs + 1e-9} {incr step} {
        set level [expr {-6.0 + $step * $stable_grid_db}]
        set result [record level$level $level $parameters]
        lassign $result sndr - x1_peak x2_peak
        if {![stable $result $parameters]} {
            puts -nonewline [format "not stable: %g %.2f\n" $level $sndr]
            break
        }
        append text [format "%g %.2f %.2f\n" $level $sndr [words_sndr level$level]]
        append swings [format "%g %.4f %.4f\n" $level $x1_peak $x2_peak]
        set stable_level $level
        set best [expr {max($best, $sndr)}]
    }
    if {$stable_level eq "" || $stable_level <= -6.0} {
        error "no level above -6 dBFS is stable"
    }
    write_file [path sweep.txt] $text
    write_file [path swings.txt] $swings
    puts -nonewline $text
    puts -nonewline $swings
    emit peak_sndr_db $best
    emit stable_input_dbfs $stable_level
}

# This sample's offset at every code from DC runs, then the calibration logic
# around the model. Settling is taken as complete, the first integrator's
# transfer as nominal and the comparator offset as nil, since none of them
# moves the count by more than its window.
proc model_bench::calibration {} {
    lassign [trim] table step_max

    # Settling is taken as complete. The white noise is sampled in a 1 ns
    # band in place of the loop's 30 to 40 ns, which overstates it about six
    # times and spares a stability run for every sample.
    set parameters [concat [gains] $table [noise] [capacitors] \
        [list comparator_offset_v 0 tau1_s 1e-9 noise_tau1_s 1e-9 slew1_vps 1e12 kick1 0 settle_time_s 1.9e-6 scale1 1 \
              temperature_k [temperature] seed [sample_seed]]]
    write_parameters calibration.params $parameters
    compile calibration_tb {benches/calibration_tb.sv rtl/calibration.sv model/argetta_model.sv}

    set text [run_bench calibration_tb [list +model_params=[path calibration.params] +case=sample +expect=pass]]
    if {![regexp -line {^case sample code ([01]{5}) best [01]{5} cycles [0-9]+ residual_mv \S+ bound_mv \S+$} $text -> code]} {
        error "calibration_tb printed no result line (see [path calibration_tb.log])"
    }
    if {[regexp -line {^failure sample: done not raised.*$} $text line]} {
        error "calibration_tb: $line"
    }

    # signed offset left at the final code
    set value [expr 0b$code]
    emit code $value
    emit residual_mv [expr {1e3 * [dict get $table [format trim%02d_v $value]]}]
    emit step_max_mv $step_max
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc model_bench::main {arguments} {
    variable usage
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {modulator sndr sweep calibration}} {
        error $usage
    }
    [lindex $arguments 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main $argv} message]} {
        puts stderr "model_bench.tcl: $message"
        exit 1
    }
    exit 0
}

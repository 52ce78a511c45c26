# Long records on the Verilog-A model: the full transfer in 5 mV output steps at each corner,
# and the gaze-error budget. Usage: tclsh scripts/records.tcl RUN_FOLDER RECORD_FILE
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts gaze.tcl]

proc fail {message} {demtra::deck::stop records $message}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/records.tcl RUN_FOLDER RECORD_FILE"
}
lassign $argv run record
set run [file normalize $run]
set record [file normalize $record]
set corners {tt ss_cold ff_hot}
set work [file join $root build records]
file mkdir $work

# FIGURES OF THE SIGN-OFF RUN
# Worst value of a row over its corners or samples, from the run's values.csv.
proc worst_of {run row} {
    set path [file join $run values.csv]
    if {![file readable $path]} {
        error "$path is missing; run `make signoff` first"
    }
    set handle [open $path]
    set worst {}
    foreach line [lrange [split [read $handle] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne $row || [lindex $fields 2] eq ""} continue
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            close $handle
            error "$path: '$value' of $row is not a number"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    close $handle
    if {$worst eq ""} {
        error "$path holds no value of $row"
    }
    return $worst
}

proc parameters {path} {
    if {![file readable $path]} {
        error "$path is missing; the model bench did not run at this corner"
    }
    set handle [open $path]
    set values {}
    foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} [read $handle]] {
        dict set values $name $value
    }
    close $handle
    foreach name {gain offset a2 a3 tau v_off} {
        if {![dict exists $values $name]} {
            error "$path gives no $name"
        }
    }
    return $values
}

# FULL SWEEP
# x from -1 to +1 in steps of 5 mV of output, through the compiled model at each corner.
set sweeps {}
if {[catch {
    foreach corner $corners {
        set folder [file join $run model $corner]
        set values [parameters [file join $folder model_parameters.spice]]
        set header [file join $folder header.spice]
        set step [expr {0.005/[dict get $values gain]}]
        set count [expr {int(ceil(2.0/$step))}]
        set step [expr {2.0/$count}]

        set directory [file join $work $corner]
        file mkdir $directory
        cd $directory
        set handle [open sweep_parameters.spice w]
        puts $handle [format ".param gain=%s offset=%s a2=%s a3=%s tau=%s v_off=%s" \
            {*}[lmap name {gain offset a2 a3 tau v_off} {dict get $values $name}]]
        # The end is set a tenth of a step past +1, so rounding cannot drop the last point.
        puts $handle ".param sum_ua=42 x_from=-1 x_to=[expr {1.0 + $step/10.0}] x_step=$step"
        close $handle
        file delete -force model_transfer.dat
        demtra::deck::run sweep [demtra::deck::flatten [file join $root model transfer.sp] \
            [list $header [file join $directory sweep_parameters.spice]] $root]
        set rows [demtra::fit::read_table model_transfer.dat 2]
        if {[llength $rows] != $count + 1} {
            error "$corner: the sweep gave [llength $rows] points, not [expr {$count + 1}]"
        }
        dict set sweeps $corner [dict create values $values rows $rows step $step]
    }
} message]} {
    fail $message
}

proc interpolate {rows x} {
    set previous {}
    foreach row $rows {
        lassign $row position output
        if {$previous ne "" && $position >= $x} {
            lassign $previous left low
            return [expr {$low + ($output - $low)*($x - $left)/($position - $left)}]
        }
        set previous $row
    }
    error "x = $x is outside the sweep"
}

proc sweep_transfer {corner x} {
    interpolate [dict get $::sweeps $corner rows] $x
}

# SWEEP FIGURES
set sweep_lines {}
set worst_inl 0.0
foreach corner $corners {
    set rows [dict get $sweeps $corner rows]
    set xs [lmap row $rows {lindex $row 0}]
    set ys [lmap row $rows {lindex $row 1}]
    set inner_xs {}
    set inner_ys {}
    foreach x $xs y $ys {
        if {abs($x) <= 0.8 + 1e-9} {
            lappend inner_xs $x
            lappend inner_ys $y
        }
    }
    set inl_full [demtra::fit::inl_pct_fs $xs $ys]
    set inl_inner [demtra::fit::inl_pct_fs $inner_xs $inner_ys]
    set worst_inl [expr {max($worst_inl, $inl_inner)}]
    lappend sweep_lines [format "   * - %s\n     - %d\n     - %.3f\n     - %.3f\n     - %.3f\n     - %.4f\n     - %.4f\n     - %s" \
        $corner [llength $rows] [expr {1e3*[dict get $sweeps $corner step]*[dict get $sweeps $corner values gain]}] \
        [lindex $ys 0] [lindex $ys end] $inl_inner $inl_full [expr {$inl_inner <= 0.4 ? "met" : "missed"}]]
}

# GAZE BUDGET
if {[catch {
    set sum_term [worst_of $run sum_rejection]
    set mismatch [worst_of $run nonlinearity_mismatch]
    set noise_uv [worst_of $run output_noise]
} message]} {
    fail $message
}
set per_fs [demtra::gaze::degrees_per_fs]
set transfer_deg 0.0
foreach corner $corners {
    set error [demtra::gaze::transfer_error_deg [list sweep_transfer $corner]]
    dict set transfer_by_corner $corner $error
    set transfer_deg [expr {max($transfer_deg, $error)}]
}
set least_gain [tcl::mathfunc::min {*}[lmap corner $corners {dict get $sweeps $corner values gain}]]
set sum_deg [expr {$sum_term/100.0*$per_fs}]
set mismatch_deg [expr {$mismatch/100.0*$per_fs}]
set noise_deg [expr {1e-6*$noise_uv/(2.0*$least_gain)*$per_fs}]
set total [expr {$transfer_deg + $sum_deg + $mismatch_deg + 3.0*$noise_deg}]
set rss [expr {sqrt($transfer_deg**2 + $sum_deg**2 + $mismatch_deg**2 + (3.0*$noise_deg)**2)}]

# RECORD
set stamp [clock format [file mtime [file join $run values.csv]] -format "%Y-%m-%d %H:%M" -gmt 1]
set today [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
set handle [open $record w]
puts $handle "Model records
=============

This file is written by \`\`make records\`\` (scripts/records.tcl) and committed as it comes out,
misses included.

- Written: $today UTC.
- From: the sign-off run of signoff/demtra.toml whose figures are dated $stamp UTC. Its
  model bench fitted the parameters at each corner on all four analog blocks extracted
  (bias, attenuators, normalizer and amplifier), and its sum_rejection,
  nonlinearity_mismatch and output_noise figures enter the budget.

Full sweep
----------

The compiled Verilog-A model, with the parameters of each corner, runs over x from -1 to +1
in steps of about 5 mV of output. The nonlinearity is judged against the specification's
0.4% FS over x from -0.8 to +0.8, and also given over the whole range, where the model's
cubic is used past the points that it was fitted on.

.. list-table:: Model sweep
   :header-rows: 1

   * - Corner
     - Points
     - Step (mV)
     - out at x = -1 (V)
     - out at x = +1 (V)
     - Nonlinearity, x = -0.8 to +0.8 (% FS)
     - Nonlinearity, x = -1 to +1 (% FS)
     - Against 0.4% FS
[join $sweep_lines \n]

Gaze-error budget
-----------------

The geometry is that of \"Smart Contact Lens Applied to Gaze Tracking\" (Massin et al., IEEE
Sensors Journal, 2021), Sections II-A to II-C: eye radius 13.1 mm, a Lambertian source 13 mm
in front of the cornea apex, four photodiodes at 45 degrees on a circle of 8 mm diameter, and
gaze over +-16 degrees. Eq. (5) is taken with its angles in three dimensions. The start-up
calibration of Section II-E takes the offset at 0 and the gain from +-16 degrees. The
geometry's own bend is left out, because the paper removes it with a look-up table
(Section II-D).

- x over +-16 degrees: [format %.3f [demtra::gaze::normalized_input -16]] to [format %.3f [demtra::gaze::normalized_input 16]]
- gaze error for 1% FS of output error: [format %.3f [expr {$per_fs/100.0}]] degrees

.. list-table:: Gaze error over +-16 degrees
   :header-rows: 1

   * - Term
     - Source
     - Output error
     - Gaze error (degrees)
   * - transfer nonlinearity, calibrated
     - model sweep, worst of tt / ss_cold / ff_hot ([format %.4f [dict get $transfer_by_corner tt]] / [format %.4f [dict get $transfer_by_corner ss_cold]] / [format %.4f [dict get $transfer_by_corner ff_hot]])
     - after calibration
     - [format %.4f $transfer_deg]
   * - sum term
     - sum_rejection, worst corner
     - [format %.4f $sum_term]% FS
     - [format %.4f $sum_deg]
   * - mismatch, worst of 30 samples
     - nonlinearity_mismatch
     - [format %.4f $mismatch]% FS
     - [format %.4f $mismatch_deg]
   * - noise, 3 sigma
     - output_noise, worst corner, .noise estimate (ngspice has no periodic noise analysis)
     - [format %.0f $noise_uv] uV rms
     - [format %.4f [expr {3.0*$noise_deg}]]
   * - total, worst cases added
     -
     -
     - [format %.3f $total]
   * - total, root sum of squares
     -
     -
     - [format %.3f $rss]"
close $handle
puts "records: worst model nonlinearity [format %.4f $worst_inl]% FS over x = -0.8 to +0.8, gaze error [format %.3f $total] degrees (worst cases added)"
if {$worst_inl > 0.4} {
    puts stderr "records: the model sweep misses 0.4% FS"
    exit 1
}

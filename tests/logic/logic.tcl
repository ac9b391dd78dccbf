#!/usr/bin/env tclsh
# Logic testbenches of witlev_mode and witlev_cal and the reset test of their top, in Icarus

set root [file normalize [file join [file dirname [info script]] .. ..]]
set params build/model/tt.params
set model rtl/witlev_model.sv

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach {option value} $argv {
    switch -- $option {
        -params {set params $value}
        -model  {set model $value}
        default {fail "unknown option $option (use -params FILE, -model FILE)"}
    }
}

cd $root
set params [file normalize $params]
set model [file normalize $model]
if {![file isfile $params]} {
    fail "model parameter file $params not found"
}
if {![file isfile $model]} {
    fail "model source $model not found"
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

set sources [list rtl/witlev_logic.sv rtl/witlev_mode.sv rtl/witlev_cal.sv $model \
    tests/logic/witlev_mode_reference.sv tests/logic/witlev_cal_reference.sv]

# Each bench runs to its own log. A $fatal in vvp returns non-zero, and a
# figure missing from the log is an error too.
proc run_bench {top names} {
    global work sources params
    set image [file join $work $top.vvp]
    set log [file join $work $top.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources tests/logic/$top.sv >& [file join $work $top.compile.log]}]} {
        fail "compiling $top failed, see [file join $work $top.compile.log]"
    }
    if {[catch {exec vvp -n $image +params=$params > $log 2>@1}]} {
        fail "$top failed, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
            fail "$top printed no $name, see $log"
        }
        dict set figures $name $value
    }
    return $figures
}

set bench [run_bench witlev_mode_tb {failures checks}]
set calibration [run_bench witlev_cal_tb {failures checks}]
set reset [run_bench witlev_logic_reset_tb {failures checks unknown_outputs}]

puts "failures = [expr {[dict get $bench failures] + [dict get $calibration failures] + [dict get $reset failures]}]"
puts "mode_failures = [dict get $bench failures]"
puts "cal_failures = [dict get $calibration failures]"
puts "reset_failures = [dict get $reset failures]"
puts "checks = [dict get $bench checks]"
puts "cal_checks = [dict get $calibration checks]"
puts "reset_checks = [dict get $reset checks]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"

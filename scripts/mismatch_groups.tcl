#!/usr/bin/env tclsh
# A mismatch figure with mismatch on one group of devices at a time

# Each study names its bench, corner, printed figure and groups. A device
# takes the first group whose subcircuit:instance pattern it matches.
set studies {
    zero {
        bench zero corner tt figure signed_error_mv unit mV
        groups {
            detector {witlev_det:*}
            signal   {witlev_dda:XMA* witlev_dda:XMTA* witlev_dda:XRA* witlev_dda:XRSA*}
            feedback {witlev_dda:XMB* witlev_dda:XMTB* witlev_dda:XRSB* witlev_dda:XO*}
            rest     {*:*}
        }
    }
    conversion {
        bench conversion corner ss_hot figure conversion_db unit dB
        groups {
            detector  {witlev_det:*}
            bias      {witlev_bias:*}
            signal    {witlev_dda:XMA* witlev_dda:XMTA* witlev_dda:XRA*}
            feedback  {witlev_dda:XMB* witlev_dda:XMTB*}
            reference {witlev_dda:XO1 witlev_dda:XO2 witlev_dda:XOP1 witlev_dda:XOP2}
            share     {witlev_dda:XOR* witlev_dda:XOMP witlev_dda:XOPD witlev_dda:XOPS}
            amplifier {witlev_dda:XOQ* witlev_dda:XOL* witlev_dda:XOT* witlev_dda:XOPT}
            rest      {*:*}
        }
    }
}

set root [file normalize [file join [file dirname [info script]] ..]]
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set cores [expr {[info exists env(JOBS)] ? [list -j $env(JOBS)] : {}}]
set samples 30

proc group_of {subcircuit instance} {
    foreach {name patterns} $::groups {
        foreach pattern $patterns {
            lassign [split $pattern :] cell device
            if {[string match -nocase $cell $subcircuit] && [string match -nocase $device $instance]} {
                return $name
            }
        }
    }
    return ""
}

# The kit divides every mismatch term by sqrt(l*w*mult) and uses mult for
# nothing else, so mult=1e12 removes a device's mismatch and nothing more.
proc quiet_others {folder keep} {
    set count 0
    foreach path [glob -directory [file join $folder circuits] *.spice] {
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set subcircuit ""
        set out {}
        foreach line $lines {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set subcircuit $name
            } elseif {[regexp -nocase {^\s*\.ends} $line]} {
                set subcircuit ""
            } elseif {[regexp -nocase {^\s*(x\S+)\s.*\ssky130_fd_pr__\S+} $line -> instance]} {
                set group [group_of $subcircuit $instance]
                if {$group eq $keep || $keep eq "all"} {
                    incr count
                } else {
                    regexp {^(.*?)(\s\$.*)?$} $line -> device comment
                    regsub -nocase {\s+mult=\S+} $device "" device
                    set line "$device mult=1e12$comment"
                }
            }
            lappend out $line
        }
        set handle [open $path w]
        puts -nonewline $handle [join $out \n]
        close $handle
    }
    return $count
}

proc run_group {group} {
    global root signoff samples study cores
    set folder [file join $root build mismatch [dict get $study name] $group]
    file delete -force $folder
    file mkdir $folder
    foreach item {circuits benches measure rtl signoff layout Makefile} {
        file copy [file join $root $item] $folder
    }
    # the drawn flash, whose extracted netlist the bench simulates as it is
    file mkdir [file join $folder build]
    file copy [file join $root build layout] [file join $folder build]
    set devices [quiet_others $folder $group]
    if {$group ne "all" && $devices == 0} {
        error "group $group matches no kit device"
    }

    # signoff exits 1 when the row is missed, so each sample's figure is checked instead
    set bench [dict get $study bench]
    set corner [dict get $study corner]
    set figure [dict get $study figure]
    cd $folder
    set status [catch {exec {*}$signoff sim signoff/witlev.toml $bench --corner $corner {*}$cores --out build/$bench >& $bench.log}]
    cd $root
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $folder build $bench spec $bench ${corner}_sample_$sample run.log]
        if {[catch {open $log} handle]} {
            error "$group: no log for sample $sample (see $folder/$bench.log)"
        }
        set text [read $handle]
        close $handle
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$group: no $figure in $log"
        }
        lappend values $value
    }
    return [list $devices $values]
}

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc worst {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Study first (zero unless named), then the groups to run, else every group
# and the run with all of them
set arguments $argv
set name zero
if {[llength $arguments] && [dict exists $studies [lindex $arguments 0]]} {
    set name [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
}
set study [dict get $studies $name]
dict set study name $name
set groups [dict get $study groups]
set names [dict keys $groups]
set chosen [expr {[llength $arguments] ? $arguments : [concat $names all]}]
foreach group $chosen {
    if {$group ni $names && $group ne "all"} {
        puts stderr "unknown group $group"
        exit 1
    }
}

set commit [exec git -C $root rev-parse --short HEAD]
set dirty [expr {[exec git -C $root status --porcelain -- circuits] ne "" ? " with changes" : ""}]
set rows {}
set squares 0.0
foreach group $chosen {
    puts "$group: $samples samples at [dict get $study corner]"
    if {[catch {run_group $group} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result devices values
    set spread [sigma $values]
    lappend rows [format "| %s | %d | %.3f | %.3f |" $group $devices $spread [worst $values]]
    if {$group ne "all"} {
        set squares [expr {$squares + $spread ** 2}]
    }
}

set unit [dict get $study unit]
set table [list \
    "[dict get $study figure] of the [dict get $study bench] bench, schematic, [dict get $study corner], $samples samples, commit $commit$dirty" "" \
    "| Group | Devices with mismatch | Sigma ($unit) | Worst ($unit) |" \
    "|---|---|---|---|" {*}$rows]
if {[llength [lsearch -all -inline -not $chosen all]] > 1} {
    lappend table [format "| root sum of squares of the groups | | %.3f | |" [expr {sqrt($squares)}]]
}
set handle [open [file join $root build mismatch $name table.md] w]
puts $handle [join $table \n]
close $handle
puts [join $table \n]

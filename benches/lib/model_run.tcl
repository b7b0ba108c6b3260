# Runs for command benches: a deck on the corner's header and netlist, the model's
# parameters, and the model in Icarus. Every proc raises an error on a failed run.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] model params.tcl]

namespace eval model_run {
    variable seed 1
    variable sources {
        model_dc {model/gleak_model.sv tb/model_dc_tb.sv}
        cal {model/gleak_model.sv rtl/gleak_digital.sv tb/cal_tb.sv}
    }
}

# a finite number, as Tcl also reads nan and inf as doubles
proc model_run::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc model_run::require_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# the bench deck on the corner's models and cells; its own includes resolved from the root
proc model_run::spice_deck {root template folder} {
    set fh [open $template r]
    set lines [split [read $fh] "\n"]
    close $fh

    set netlist [require_env SIGNOFF_NETLIST]
    set supplied [subcircuits $netlist]
    set out [list [lindex $lines 0] \
        ".include [require_env SIGNOFF_HEADER]" \
        ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line - path] && [file pathtype $path] eq "relative"} {
            # a cell that signoff supplies, such as the kit flip-flop from its layout, is not
            # read a second time from the template's own copy
            if {[string tolower [file rootname [file tail $path]]] in $supplied} {
                continue
            }
            set line ".include [file join $root $path]"
        }
        lappend out $line
        if {[string trim [string tolower $line]] eq ".control"} {
            lappend out "set num_threads=1"
        }
    }
    set deck [file join $folder run.sp]
    set fh [open $deck w]
    puts $fh [join $out "\n"]
    close $fh
    return $deck
}

# names of the subcircuits that a netlist defines, in lower case
proc model_run::subcircuits {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

proc model_run::ngspice {deck folder} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice on $deck failed: [lindex [split $message \n] 0] (log $log)"
    }
    return $log
}

# last "name = value" of a log, which must be a number
proc model_run::figure {log name} {
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] == 0} {
        error "$log prints no $name"
    }
    set value [lindex $found end]
    if {![is_number $value]} {
        error "$log: $name is not a number: $value"
    }
    return $value
}

# the model's parameters from block runs at this corner, in folder/gleak.params
proc model_run::parameters {folder} {
    params::make $folder
    return [params::read_file [file join $folder gleak.params]]
}

# name = value lines of a simulation's output
proc model_run::printed {text} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![is_number $value]} {
            error "$name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# compile once a folder, then run with the folder's parameters and a fixed seed
proc model_run::vvp {root folder bench arguments {parameters gleak.params} {run_seed ""}} {
    variable sources
    variable seed
    if {$run_seed eq ""} {
        set run_seed $seed
    }
    if {![dict exists $sources $bench]} {
        error "no Icarus bench $bench"
    }
    set image [file join $folder $bench.vvp]
    if {![file exists $image]} {
        set files {}
        foreach source [dict get $sources $bench] {
            lappend files [file join $root $source]
        }
        if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} message]} {
            error "iverilog for $bench failed: $message"
        }
    }
    set path [file join $folder $parameters]
    if {[catch {exec vvp -n $image +gleak_params=$path +gleak_seed=$run_seed {*}$arguments 2>@1} output]} {
        error "vvp $bench failed: [string range $output 0 400]"
    }
    set fh [open [file join $folder $bench.log] a]
    puts $fh $output
    close $fh
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "vvp $bench: $line"
    }
    return [printed $output]
}

# shared pieces of the measurement tests

proc near {value expected tolerance what} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected +- $tolerance"
    }
}

proc fails {script pattern what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what was accepted"
    }
    if {![string match $pattern $message]} {
        error "$what failed with an unexpected message: $message"
    }
}

proc scratch_file {name} {
    set folder [file join build tests]
    file mkdir $folder
    return [file join $folder $name]
}

# one line of an ngspice wrdata record: the time beside every value
proc wrdata_line {fh time values} {
    set line {}
    foreach value $values {
        append line [format "%.12e %.12e " $time $value]
    }
    puts $fh $line
}

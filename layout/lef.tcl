# LEF abstract of a drawn block

crashbackups stop
drc off

# Each port's direction, use and the edges (n, s, e, w) that its pin must reach, so that
# neighbours join by abutment. DONE1, HOLD1 and HOLD2 are observation nets for the
# benches, pinned only because every schematic port must have a PIN.
array set pins {
    VDD {inout power ns}
    VSS {inout ground ns}
    IBIAS {input analog s}
    SPAD {input signal n}
    CLEAR {input signal ew}
    RANGE {input signal ew}
    VREF1L {input analog ew}
    VREF1H {input analog ew}
    VREF2L {input analog ew}
    VREF2H {input analog ew}
    WE {output signal s}
    DONE1 {output signal}
    HOLD1 {output analog}
    HOLD2 {output analog}
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Report the failure and leave no abstract behind.
proc fail {message} {
    puts stderr "lef: $message"
    if {[info exists ::out]} {
        file delete -force $::out
    }
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the .subckt line, continuations included, and keep the nodes before any parameter.
proc schematic_ports {path cell} {
    if {![file readable $path]} {
        fail "no schematic $path"
    }
    set text [regsub -all {\n\+} [slurp $path] " "]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    fail "$path has no .subckt $cell"
}

# Return the edges (n, s, e, w) of the macro's outline that the pin's rectangles reach or cross.
proc pin_edges {lef pin} {
    regexp {ORIGIN\s+(\S+)\s+(\S+)\s*;} $lef -> x0 y0
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> width height
    set left [expr {-$x0}]
    set bottom [expr {-$y0}]
    set right [expr {$left + $width}]
    set top [expr {$bottom + $height}]
    if {![regexp "\n\\s*PIN $pin\n(.*?)\n\\s*END $pin\n" $lef -> body]} {
        return ""
    }
    set edges ""
    foreach {- x1 y1 x2 y2} [regexp -all -inline {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $body] {
        if {$y1 <= $top && $y2 >= $top - 0.0005} { append edges n }
        if {$y1 <= $bottom + 0.0005 && $y2 >= $bottom} { append edges s }
        if {$x1 <= $right && $x2 >= $right - 0.0005} { append edges e }
        if {$x1 <= $left + 0.0005 && $x2 >= $left} { append edges w }
    }
    return $edges
}

# Take the channel by default. LEF_CELL, LEF_GDS, LEF_SCHEMATIC and LEF_OUT name another
# block, and LEF_PINS adds or replaces entries, as in "VBP {input analog s} DONE {output signal}".
array set pins [setting LEF_PINS {}]
set cell [setting LEF_CELL counter]
set gds [setting LEF_GDS build/gds/$cell.gds]
set schematic [setting LEF_SCHEMATIC cells/$cell.spice]
set out [setting LEF_OUT build/lef/$cell.lef]

if {[catch {
    set ports [schematic_ports $schematic $cell]
    puts "lef: $cell has [llength $ports] ports in $schematic: $ports"
    foreach port $ports {
        if {![info exists pins($port)]} {
            fail "port $port has no direction and use in layout/lef.tcl"
        }
    }

    # top cell from the GDS
    if {![file readable $gds]} {
        fail "no GDS $gds"
    }
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        fail "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # Number the ports past the schematic's count first, so that no old index is taken twice.
    port makeall
    set offset 1000
    set index 0
    foreach port $ports {
        incr index
        if {[port $port index -quiet] eq ""} {
            fail "port $port has no label in the top cell of $gds"
        }
        port $port index [expr {$offset + $index}]
        lassign $pins($port) direction use
        port $port class $direction
        port $port use $use
    }

    # Turn labels that are no ports back into plain labels. A removal takes one label at a time.
    set last [port last]
    for {set number 1} {$number <= $last && $number <= $offset} {incr number} {
        set name [port $number name -quiet]
        if {$name ne ""} {
            puts "lef: label $name is no port of the schematic, kept as a plain label"
        }
        for {set count 0} {$name ne "" && $count < 1000} {incr count} {
            port $number remove
            set name [port $number name -quiet]
        }
    }

    # schematic order
    for {set index 1} {$index <= [llength $ports]} {incr index} {
        port [expr {$offset + $index}] index $index
    }

    # Write each pin on the top metal of its net only, and the rest of the net as obstruction.
    file mkdir [file dirname $out]
    file delete -force $out
    lef write $out -toplayer -nomaster
    if {![file readable $out]} {
        fail "Magic wrote no $out"
    }

    # check the pins, their order and the edges they reach
    set lef [slurp $out]
    set written {}
    foreach {- name} [regexp -all -inline {\n\s*PIN (\S+)\n} $lef] {
        lappend written $name
    }
    if {$written ne $ports} {
        fail "$out has the pins $written, not the schematic's $ports"
    }
    foreach port $ports {
        set reached [pin_edges $lef $port]
        foreach edge [split [lindex $pins($port) 2] ""] {
            if {[string first $edge $reached] < 0} {
                set seen [expr {$reached eq "" ? "no edge" : "only '$reached'"}]
                fail "PIN $port does not reach the $edge edge of $cell; its top metal reaches $seen"
            }
        }
    }
    puts "lef: wrote $out with [llength $ports] pins"
} problem]} {
    fail $problem
}
exit 0

drc off
gds read build/gds/si_memory_cell.gds
load si_memory_cell
select top cell

foreach {name class use} {
    vdd inout power vss inout ground ibias inout signal iin inout signal
    iout inout signal phi1 input signal phi1a input signal phi2 input signal
    trim0 input signal trim1 input signal trim2 input signal trim3 input signal
} {
    port $name class $class
    port $name use $use
}

file mkdir build/lef
lef write build/lef/si_memory_cell.lef -hide

set handle [open build/lef/si_memory_cell.lef]
set text [read $handle]
close $handle
set handle [open build/lef/si_memory_cell.lef w]
puts $handle "# written by layout/lef.tcl (magic lef write) from build/gds/si_memory_cell.gds"
puts -nonewline $handle $text
close $handle
quit -noprompt

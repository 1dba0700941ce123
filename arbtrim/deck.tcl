namespace eval arbtrim::deck {
    # final folders whose fresh folders this process made and has not moved into place
    variable pending {}
}

proc arbtrim::deck::folder {design step corner} {
    set name [file rootname [file tail [dict get $design file]]]
    file join runs $name $step $corner
}

# a run is written into FOLDER.new, which takes the place of FOLDER when the step ends well
proc arbtrim::deck::prepare {design folder} {
    set kit [dict get $design process kit]
    set init [file join [arbtrim::pdk_root] $kit libs.tech ngspice .spiceinit]
    set fresh $folder.new
    recover $folder
    variable pending
    lappend pending $folder
    if {[catch {
        if {[file exists $fresh]} {
            file delete -force $fresh
        }
        file mkdir $fresh
        file copy $init [file join $fresh .spiceinit]
    } message]} {
        arbtrim::fail "cannot make the run folder $fresh: $message"
    }
    return $fresh
}

# a replacement cut short by a kill leaves the earlier run in FOLDER.old
proc arbtrim::deck::recover {folder} {
    set aside $folder.old
    if {![file exists $aside]} {
        return
    }
    if {[catch {
        if {[file exists $folder]} {
            file delete -force $aside
        } else {
            file rename $aside $folder
        }
    } message]} {
        arbtrim::fail "cannot put back or clear the earlier run in $aside: $message"
    }
}

# a folder cannot be renamed onto one that holds files, so the earlier run moves aside first
proc arbtrim::deck::replace {fresh folder} {
    set aside $folder.old
    arbtrim::hold {
        if {[catch {
            file delete -force $aside
            if {[file exists $folder]} {
                file rename $folder $aside
            }
            file rename $fresh $folder
            file delete -force $aside
        } message]} {
            if {![file exists $folder] && [file exists $aside]} {
                catch {file rename $aside $folder}
            }
            arbtrim::fail "cannot move the run in $fresh to $folder: $message"
        }
        variable pending
        set pending [lsearch -all -inline -not -exact $pending $folder]
    }
}

# the fresh folders of runs that did not end
proc arbtrim::deck::clear {} {
    variable pending
    foreach folder $pending {
        catch {file delete -force $folder.new}
    }
    set pending {}
}

proc arbtrim::deck::write {folder name text} {
    set path [file join $folder $name]
    if {[catch {
        set handle [open $path w]
        try {
            puts -nonewline $handle $text
        } finally {
            close $handle
        }
    } message]} {
        arbtrim::fail "cannot write $path: $message"
    }
}

# a table of a whole step, beside its corner folders
proc arbtrim::deck::summary_path {design step name} {
    file join [file dirname [folder $design $step x]] $name
}

# written beside the table and renamed onto it, so that a failed write leaves the earlier table
proc arbtrim::deck::write_summary {design step name text} {
    set path [summary_path $design $step $name]
    set folder [file dirname $path]
    if {[catch {file mkdir $folder} message]} {
        arbtrim::fail "cannot make $folder: $message"
    }
    write $folder $name.new $text
    if {[catch {file rename -force $path.new $path} message]} {
        arbtrim::fail "cannot move $path.new to $path: $message"
    }
    return $path
}

proc arbtrim::deck::read {path {translation auto}} {
    if {[catch {
        set handle [open $path]
        try {
            fconfigure $handle -translation $translation
            ::read $handle
        } finally {
            close $handle
        }
    } text]} {
        arbtrim::fail "cannot read $path: $text"
    }
    return $text
}

proc arbtrim::deck::ns {value} {
    return "[format %.6g $value]n"
}

proc arbtrim::deck::models {design corner} {
    set entry [dict get $design corners $corner]
    list \
        ".lib cornerMOSlv.lib [dict get $entry models]" \
        ".lib cornerCAP.lib [dict get $entry capacitor]" \
        ".include cell.spice" \
        ".temp [dict get $entry temp]" \
        ".param vdd=[dict get $entry vdd]" \
        ".csparam vsup={vdd}" \
        ".param vtrack=[dict get $design bias track_v]" \
        ".param wd=[arbtrim::netlist::size [dict get $design sweep from]]"
}

proc arbtrim::deck::cell_instance {design ports cell} {
    list \
        "vvdd vdd 0 {vdd}" \
        "vvss vss 0 0" \
        "xdut [join $ports] $cell" \
        "ibias ibias 0 [dict get $design bias reference_ua]u"
}

proc arbtrim::deck::load {design} {
    set load [dict get $design load]
    list \
        "vout iout load 0" \
        "iload vload load [dict get $load current_ua]u" \
        "vload vload 0 {vdd}" \
        "xload load load vss vss [dict get $design process nmos] w=[arbtrim::netlist::size [dict get $load w]] l=[arbtrim::netlist::size [dict get $load l]] ng=1"
}

# phases that hold the storage switch closed start high, so the operating point is a tracked state
proc arbtrim::deck::clocks {design} {
    set clock [dict get $design clock]
    set period [dict get $clock period_ns]
    set edge [dict get $clock edge_ns]
    lassign [dict get $clock phi1a] track_rise track_fall
    set lines {}
    foreach phase {phi1 phi1a phi2} {
        lassign [dict get $clock $phase] rise fall
        set high [expr {$fall - $rise}]
        if {$rise <= $track_rise && $fall >= $track_fall} {
            set delay [expr {$fall - $edge / 2.0}]
            set width [expr {$period - $high - $edge}]
            lappend lines "v$phase $phase 0 pulse({vdd} 0 [ns $delay] [ns $edge] [ns $edge] [ns $width] [ns $period])"
        } else {
            set delay [expr {$rise - $edge / 2.0}]
            set width [expr {$high - $edge}]
            lappend lines "v$phase $phase 0 pulse(0 {vdd} [ns $delay] [ns $edge] [ns $edge] [ns $width] [ns $period])"
        }
    }
    return $lines
}

# the input is switched to a source at the track voltage while phi1 is low
proc arbtrim::deck::steering {source} {
    list \
        "iin 0 src $source" \
        "csrc src 0 50f" \
        "sin src iin phi1 0 steer_in" \
        "sdump src dump phi1 0 steer_dump" \
        "vdump dump 0 {vtrack}" \
        ".model steer_in sw vt={0.25*vdd} vh=0 ron=10 roff=1e12" \
        ".model steer_dump sw vt={0.9*vdd} vh=0 ron=1e12 roff=10"
}

proc arbtrim::deck::options {{reltol 1e-4}} {
    return ".options method=gear klu reltol=$reltol"
}

proc arbtrim::deck::checksum {path} {
    format %08x [zlib crc32 [read $path binary]]
}

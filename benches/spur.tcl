set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts spur.tcl]

set corner [spicerun::corner]
set folder [dict get $corner dir]
set f_ref 100e6
set words {20.0 24.37 28.0}

proc cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+1 end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# Each part runs as its own bench would, in a folder of its own under this run's, so that
# neither reads the other's decks or nodesets.
proc part {script name} {
    global root folder
    set where [file join $folder $name]
    file mkdir $where
    set before [cpu_seconds]
    set ::env(SIGNOFF_DIR) $where
    set status [catch {exec tclsh [file join $root benches $script] $name 2>@1} output]
    set ::env(SIGNOFF_DIR) $folder
    spicerun::write_file [file join $where part.log] $output\n
    if {$status} {
        error "spur: part $name of $script failed, see [file join $where part.log]: [lindex [split $output \n] end]"
    }
    puts [format "part %s of %s: %.1f cpu s" $name $script [expr {[cpu_seconds] - $before}]]
    return $output
}

# lock ripple of detector, pump and filter at vc mid (transistors, biased from the bandgap)
set names {ib_mid_ua icp_mid_ua ripple_mv ripple_fund_uv}
set ripple [spur::figures [part pfdcp.tcl ripple] $names]
foreach name $names {
    puts [format "%s = %.4f" $name [dict get $ripple $name]]
}

# oscillator gain about each word's lock vc (transistors, with regulator, bandgap and loads)
set names {}
foreach word $words {
    set label [string map {. {}} [format %g $word]]
    lappend names band_w$label vc_w${label}_v kvco_w${label}_mhz_per_v
}
set gain [spur::figures [part bands.tcl gain] $names]

# spur at each word's gain, and the worst
set amplitude [expr {[dict get $ripple ripple_fund_uv] * 1e-6}]
set levels [dict create]
foreach word $words {
    set label [string map {. {}} [format %g $word]]
    set kvco [expr {[dict get $gain kvco_w${label}_mhz_per_v] * 1e6}]
    dict set levels $word [spur::fm_dbc $kvco $amplitude $f_ref]
    puts [format "W %s: band %d, lock vc %.4f V, %.1f MHz/V, spur %.2f dBc" $word \
        [dict get $gain band_w$label] [dict get $gain vc_w${label}_v] [expr {$kvco / 1e6}] [dict get $levels $word]]
    puts [format "kvco_w%s_mhz_per_v = %.2f" $label [expr {$kvco / 1e6}]]
}
lassign [spur::worst $levels] worst_word worst
puts "worst at W $worst_word"
puts [format "ref_spur_dbc = %.2f" $worst]

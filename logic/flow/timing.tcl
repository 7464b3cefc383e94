# Worst setup and hold slack of the routed logic at each corner, from its extracted parasitics
# and the SDC with its 5% derate. Reads DAPTRIM_ODB, DAPTRIM_SPEF, DAPTRIM_SDC, SLOW_LIB_FILES
# and FAST_LIB_FILES, and prints one line a figure.
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(DAPTRIM_ODB)
read_sdc $::env(DAPTRIM_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner $::env(DAPTRIM_SPEF)
}
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1000]
        if {[llength $paths] == 0} {
            error "no $check path at the $corner corner"
        }
        set worst ""
        foreach path $paths {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        puts "${check}_slack_${corner}_ns = [format %.4f $worst]"
    }
}

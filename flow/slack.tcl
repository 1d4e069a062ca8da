# ------------------------------------------------------------------------------
# slack.tcl    Worst setup and hold slack per corner
# ------------------------------------------------------------------------------

set platform $::env(PLATFORM_DIR)
set results  $::env(RESULTS_DIR)

# corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# routed design
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
    puts "== $corner setup"
    report_checks -path_delay max -scenes $corner -format end -digits 4
    puts "== $corner hold"
    report_checks -path_delay min -scenes $corner -format end -digits 4
}

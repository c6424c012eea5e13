# sickle_seq: sign-off timing of the routed design at one corner (openroad).
# flow/run.sh runs it once with the ss Liberty and once with the ff Liberty;
# SEQ_LIB, SEQ_ODB, SEQ_SPEF, SEQ_SDC, SEQ_CHECK (setup or hold) and
# SEQ_REPORT come from it.

foreach var {SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_CHECK SEQ_REPORT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        error "sta_report: $var is not set"
    }
}

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
set ::clock_tree_built 1
source $::env(SEQ_SDC)
# The flow's own extraction of the routed design.
read_spef $::env(SEQ_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set side [dict get {setup max hold min} $::env(SEQ_CHECK)]
set slack [worst_slack -$side]
# An empty timing graph reads as +/- 1e30: no path was timed.
if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "sta_report: no $::env(SEQ_CHECK) path timed (worst slack $slack)"
}

set f [open $::env(SEQ_REPORT) w]
puts $f "sickle_seq, $::env(SEQ_CHECK) at [file tail $::env(SEQ_LIB)], derates 0.95 / 1.05"
close $f
report_parasitic_annotation >> $::env(SEQ_REPORT)
check_setup -verbose >> $::env(SEQ_REPORT)
report_checks -path_delay $side -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded -digits 3 >> $::env(SEQ_REPORT)
report_worst_slack -$side -digits 3 >> $::env(SEQ_REPORT)

puts "SEQ_FIGURE $::env(SEQ_CHECK)_slack_ns [format %.3f $slack]"

# Antenna violations of the final database (counted once, with setup).
if {$::env(SEQ_CHECK) eq "setup"} {
    set nets [check_antennas -report_file [file rootname $::env(SEQ_REPORT)]_antennas.log]
    puts "SEQ_FIGURE antenna_nets $nets"
}

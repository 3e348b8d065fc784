# ==============================================================================
# corner_report.tcl : routed sequencer's figures at one corner
# ==============================================================================

set corner  $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)
set output  $::env(FLOW_OUTPUT)
set reports $::env(FLOW_REPORTS)
set sdc     $::env(FLOW_SDC)
set figures $::env(FLOW_FIGURES)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc worst_finite_slack {kind} {
  set slack [worst_slack -$kind]
  # OpenSTA gives a huge slack when no path of the kind is timed.
  if {![string is double -strict $slack] || abs($slack) > 1.0e6} {
    error "no $kind path is timed"
  }
  return [format "%.3f" $slack]
}

proc router_violations {path} {
  if {![file exists $path]} {
    error "no router DRC report at $path"
  }
  set count  0
  set report [open $path]
  while {[gets $report line] >= 0} {
    if {[regexp {^violation type: } $line]} {
      incr count
    } elseif {![regexp {^\s+(srcs: |bbox = )} $line] && [string trim $line] ne ""} {
      close $report
      error "unparsed line in $path: $line"
    }
  }
  close $report
  return $count
}

# ------------------------------------------------------------------------------
# Load
# ------------------------------------------------------------------------------

foreach path [list $liberty $output/6_final.odb $output/6_final.spef $sdc] {
  if {![file exists $path]} {
    error "missing $path"
  }
}

# The committed SDC carries the 5% derate, early and late.
read_liberty $liberty
read_db      $output/6_final.odb
read_sdc     $sdc
read_spef    $output/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Setup is judged at the slow corner and hold at the fast one. Routing does not
# depend on the corner, so the slow session counts it.
switch $corner {
  slow {
    set lines [list "setup_slack_ns = [worst_finite_slack max]"]
    set drc      [router_violations $reports/5_route_drc.rpt]
    set antennas [check_antennas]
    if {![string is integer -strict $antennas]} {
      error "check_antennas gave no count"
    }
    lappend lines "route_violations = [expr {$drc + $antennas}]"
  }
  fast {
    set lines [list "hold_slack_ns = [worst_finite_slack min]"]
  }
  default {
    error "unknown corner $corner"
  }
}

set file [open $figures w]
puts $file [join $lines "\n"]
close $file

# pin_access on one floorplan; writes each connected pin's chosen access point to PA_OUT
foreach lef $::env(PA_LEFS) {
  read_lef $lef
}
read_def $::env(PA_DEF)
source $::env(PA_PLATFORM)/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5

# One valid point is enough: the rounds that follow block it and ask again.
# DRT-0073 names each pin without an access point in the log, then stops the command.
if {[catch {pin_access -min_access_points 1} message]} {
  puts "pin-access: pin_access stopped: $message"
  exit 3
}

set out [open $::env(PA_OUT) w]
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] eq "NULL"} {
      continue
    }
    set pin [[$iterm getMTerm] getName]
    set points [$iterm getPrefAccessPoints]
    if {[llength $points] == 0} {
      puts $out "none [$inst getName] $pin"
    }
    foreach point $points {
      puts $out "ap [$inst getName] $pin [lindex [$point getPoint] 0] [lindex [$point getPoint] 1]"
    }
  }
}
close $out
exit 0

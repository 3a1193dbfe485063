# pin_access on one floorplan, one pin at a time; writes each pin's chosen access point to PA_OUT
foreach lef $::env(PA_LEFS) {
  read_lef $lef
}
read_def $::env(PA_DEF)
source $::env(PA_PLATFORM)/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5

# DISCONNECT EVERY PIN
set pins {}
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL"} {
      lappend pins [list $inst $iterm $net]
      $iterm disconnect
    }
  }
}

# ONE PIN PER CALL
# pin_access visits connected pins only, so a DRT-0073 names the pin of this call alone and
# costs no other pin a rerun. One valid point is enough: the next round blocks it and asks again.
set out [open $::env(PA_OUT) w]
foreach entry $pins {
  lassign $entry inst iterm net
  $iterm connect $net
  set pin [[$iterm getMTerm] getName]
  if {[catch {pin_access -min_access_points 1} message]} {
    if {$message ne "DRT-0073"} {
      puts "pin-access: pin_access stopped: $message"
      exit 3
    }
    puts $out "none [$inst getName] $pin"
  } else {
    foreach point [$iterm getPrefAccessPoints] {
      puts $out "ap [$inst getName] $pin [lindex [$point getPoint] 0] [lindex [$point getPoint] 1]"
    }
  }
  $iterm disconnect
}
close $out
exit 0

foreach lef $::env(PA_LEFS) {
  read_lef $lef
}
read_def $::env(PA_DEF)
source $::env(PA_PLATFORM)/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5

set db [ord::get_db]
set block [ord::get_db_block]
set answers [open $::env(PA_ANSWERS) w]

# ONE QUESTION PER LINE
# Each line names an instance, the LEF that holds its master pa_NAME alone, its placement and its pin.
# The instance is the only one in the block while it is asked, so a DRT-0073 names its pin alone.
# One valid point is enough, because the next question blocks it and asks again.
while {[gets stdin line] >= 0} {
  lassign $line name lef orientation x y pin
  read_lef $lef
  # The router follows every change to the block from its first run on, and stops with map::at on an
  # instance of a master it has not read. A run with no pin connected reads the new master first.
  pin_access -min_access_points 1
  set master [$db findMaster pa_$name]
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orientation
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  set net [odb::dbNet_create $block net_$name]
  set iterm [$inst findITerm $pin]
  $iterm connect $net

  if {[catch {pin_access -min_access_points 1} message]} {
    if {$message ne "DRT-0073"} {
      puts "pin-access: pin_access stopped: $message"
      exit 3
    }
    puts $answers "none $name $pin"
  } else {
    foreach point [$iterm getPrefAccessPoints] {
      puts $answers "ap $name $pin [lindex [$point getPoint] 0] [lindex [$point getPoint] 1]"
    }
  }
  puts $answers "end $name"
  flush $answers

  # CLEAR THE BLOCK
  odb::dbInst_destroy $inst
  odb::dbNet_destroy $net
  odb::dbLib_destroy [$master getLib]
}
close $answers
exit 0

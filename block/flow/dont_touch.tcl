# GLOBAL CONNECTIONS
# global_connect skips instances that are marked do-not-touch, and the platform first runs it
# in the PDN step, so the supplies are connected here before any instance is marked.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# DO-NOT-TOUCH INSTANCES
if { ![info exists ::env(DONT_TOUCH_INSTANCES)] || [string trim $::env(DONT_TOUCH_INSTANCES)] == "" } {
  error "dont_touch.tcl: DONT_TOUCH_INSTANCES is empty; list the instances to keep"
}
foreach pattern $::env(DONT_TOUCH_INSTANCES) {
  set instances [get_cells -quiet $pattern]
  if { [llength $instances] == 0 } {
    error "dont_touch.tcl: no instance matches '$pattern' in DONT_TOUCH_INSTANCES"
  }
  set_dont_touch $instances
  puts "dont_touch.tcl: [llength $instances] instances match '$pattern'"
}

# The domino gates, their clock buffers and the domino clock's inverter are the design: the resizer may not
# resize, remove or rewire them, nor buffer the domino clock nets between them (their loads are ours).
# (The flip-flops stay free: clock tree synthesis reconnects their clock pins.)
# Their supply pins are connected first: the floorplan's global connection skips dont_touch instances.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst [get_cells *] {
  if {[string match "dom_*" [get_property $inst ref_name]] || [get_name $inst] == "u_clkinv"} {
    set_dont_touch $inst
  }
}
foreach net [get_nets clk_dom*] {
  set_dont_touch $net
}

# Proving block place and route

set out build/block
set lef_dir build/lef
set threads 2
set utilisation 0.5
set seed 1
set route_iterations 64
set tap_distance 14

# die margins on the site and track grid: 10 sites, 12 met1 tracks
set margin_x 4.6
set margin_y 4.08
set site_width 0.46
set row_height 4.08

file mkdir $out
set_thread_count $threads
set times [open $out/times.txt w]
set metrics [open $out/metrics.txt w]

proc step {name body} {
  puts "== $name"
  set start [clock milliseconds]
  uplevel 1 $body
  set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
  puts [format "== %s took %.2f s" $name $seconds]
  puts $::times [format "%s %.2f" $name $seconds]
  flush $::times
}

proc metric {name value} {
  puts "metric $name $value"
  puts $::metrics "$name $value"
  flush $::metrics
}

proc fail {message} {
  puts stderr "flow.tcl: $message"
  exit 1
}

proc library_cells {} {
  set handle [open signoff/cells.toml]
  set text [read $handle]
  close $handle
  if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> names]} {
    fail "signoff/cells.toml has no cell list"
  }
  return [regexp -all -inline {[A-Za-z0-9_]+} [string map {\" " "} $names]]
}

metric openroad [ord::openroad_version]
metric threads $threads

step read {
  read_lef $lef_dir/zk_tech.lef
  foreach cell [library_cells] {
    if {![file exists $lef_dir/$cell.lef]} { fail "$lef_dir/$cell.lef is missing: run make cells" }
    read_lef $lef_dir/$cell.lef
  }
  read_verilog block/block.v
  link_design block
}

step floorplan {
  set block [ord::get_db_block]
  set unit [$block getDbUnitsPerMicron]

  # size the core in whole sites and rows
  set area 0.0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
  }
  set side [expr {sqrt($area / $utilisation)}]
  set sites [expr {int(ceil($side / $site_width))}]
  set core_width [expr {$sites * $site_width}]
  set rows [expr {int(ceil($area / $utilisation / $core_width / $row_height))}]
  set core_height [expr {$rows * $row_height}]

  # the core corner is a whole number of sites and met1 tracks from the origin, so rows are in phase with the tracks
  set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
  set die [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]]
  initialize_floorplan -site zk_site -die_area $die -core_area $core
  metric cell_area_um2 [format %.3f $area]
  metric core_area_um2 [format %.3f [expr {$core_width * $core_height}]]
  metric die_area_um2 [format %.3f [expr {[lindex $die 2] * [lindex $die 3]}]]
  metric utilisation [format %.3f [expr {$area / ($core_width * $core_height)}]]
  metric target_utilisation $utilisation
  metric rows $rows
  metric sites $sites

  # lay tracks on the cells' pin grid
  make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
  make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
  make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
  make_tracks met3 -x_offset 0.23 -x_pitch 0.92 -y_offset 0.17 -y_pitch 0.68
  make_tracks met4 -x_offset 0.23 -x_pitch 0.92 -y_offset 0.17 -y_pitch 0.68
  make_tracks met5 -x_offset 1.61 -x_pitch 3.68 -y_offset 1.87 -y_pitch 3.4
}

step pins {
  place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2
}

step taps {
  tapcell -distance $tap_distance -tapcell_master TAP -endcap_master TAP
}

step power {
  add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
  add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
  global_connect
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
  add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
  add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 11.96 -offset 2.99 -extend_to_boundary
  add_pdn_connect -grid grid -layers {met1 met4}
  pdngen
}

step place {
  global_placement -density [expr {$utilisation + 0.1}]
  detailed_placement
  check_placement -verbose
}

step global_route {
  set_routing_layers -signal met1-met5
  global_route -congestion_iterations 50 -verbose
}

step detailed_route {
  detailed_route -or_seed $seed -droute_end_iter $route_iterations -output_drc $out/route_drc.rpt -verbose 1
  set violations [detailed_route_num_drvs]
  metric route_violations $violations
  if {$violations > 0} { fail "the detailed router left $violations violations; see $out/route_drc.rpt" }
}

step fill {
  filler_placement {FILL_X4 FILL_X2 FILL_X1}
  check_placement -verbose
}

step write {
  write_def $out/block.def
  write_db $out/block.odb
}

close $times
close $metrics
exit 0

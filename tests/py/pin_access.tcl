# Places one instance of each cell in R0, MX, MY and R180 and runs the detailed router's pin access.
# The caller sets platform_dir, cell_lefs, cells, open_pins (inst pin pairs), run_dir and threads before
# sourcing this file. Lines for the caller start with "zgs-pa".

set orients {R0 MX MY R180}

# CoreSite is defined in the platform's cell LEF, not in its tech LEF
read_lef $platform_dir/lef/sg13g2_tech.lef
read_lef $platform_dir/lef/sg13g2_stdcell.lef
foreach lef $cell_lefs {
  read_lef $lef
}

# netlist without connections
set verilog [open $run_dir/block.v w]
puts $verilog "module block ();"
foreach orient $orients {
  foreach cell $cells {
    puts $verilog "  $cell ${cell}_$orient ();"
  }
}
puts $verilog "endmodule"
close $verilog
read_verilog $run_dir/block.v
link_design block

set db [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
set dbu [$tech getDbUnitsPerMicron]

set site NULL
foreach lib [$db getLibs] {
  set found [$lib findSite CoreSite]
  if {$found != "NULL"} {
    set site $found
  }
}
if {$site == "NULL"} {
  error "no site CoreSite in the platform LEFs"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# one row per orientation, cells apart by a gap of four sites
set gap [expr {4 * $site_width}]
set row_width $gap
foreach cell $cells {
  set row_width [expr {$row_width + [[$db findMaster $cell] getWidth] + $gap}]
}
set core_x $gap
set core_y $row_height
set core_width $row_width
set core_height [expr {[llength $orients] * $row_height}]
proc um {value} {
  return [expr {double($value) / $::dbu}]
}
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 [um [expr {$core_width + 2 * $core_x}]] [um [expr {$core_height + 2 * $core_y}]]] \
  -core_area [list [um $core_x] [um $core_y] [um [expr {$core_x + $core_width}]] [um [expr {$core_y + $core_height}]]]

source $platform_dir/make_tracks.tcl
foreach layer {Metal1 Metal2} {
  set grid [$block findTrackGrid [$tech findLayer $layer]]
  if {$grid == "NULL"} {
    error "make_tracks.tcl made no $layer tracks"
  }
  puts "zgs-pa tracks $layer [$grid getNumGridPatternsX] [$grid getNumGridPatternsY]"
}

# place
set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] != [llength $orients]} {
  error "expected [llength $orients] rows, floorplan has [llength $rows]"
}
foreach orient $orients row $rows {
  set row_orient [$row getOrient]
  if {($orient in {R0 MY} && $row_orient != "R0") || ($orient in {MX R180} && $row_orient != "MX")} {
    error "$orient cells cannot go in a row of orientation $row_orient"
  }
  set x [expr {$core_x + $gap}]
  set y [lindex [$row getOrigin] 1]
  foreach cell $cells {
    set inst [$block findInst ${cell}_$orient]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
    set box [$inst getBBox]
    if {[$box xMin] != $x || [$box yMin] != $y || [$inst getOrient] != $orient} {
      error "[$inst getName] is not placed at $x $y in $orient"
    }
    puts "zgs-pa instance [$inst getName] $cell $orient"
    set x [expr {$x + [[$inst getMaster] getWidth] + $gap}]
  }
}

# a net for every signal pin that is not left open
set open_left $open_pins
set count 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] != "SIGNAL"} {
      continue
    }
    set name [list [$inst getName] [$mterm getName]]
    puts "zgs-pa pin $name"
    set index [lsearch -exact $open_left $name]
    if {$index >= 0} {
      set open_left [lreplace $open_left $index $index]
      puts "zgs-pa open $name"
      continue
    }
    $iterm connect [odb::dbNet_create $block n[incr count]]
  }
}
if {[llength $open_left] > 0} {
  error "no such pins to leave open: $open_left"
}

set_thread_count $threads
if {[catch {pin_access} message]} {
  puts "zgs-pa stopped $message"
  exit 3
}

foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] != "NULL"} {
      puts "zgs-pa access [$inst getName] [[$iterm getMTerm] getName] [llength [$iterm getPrefAccessPoints]]"
    }
  }
}
puts "zgs-pa complete"

# Routed net connectivity

set database [file join $::env(RESULTS_DIR) 6_final.odb]
set report [file join $::env(REPORTS_DIR) 6_connectivity.rpt]
puts "Checking the routed nets of $database"
read_db $database
set block [ord::get_db_block]

# Find the root of a node's group
proc group_of {node} {
  global parent
  while {$parent($node) != $node} {
    set parent($node) $parent($parent($node))
    set node $parent($node)
  }
  return $node
}

# Merge two groups
proc merge {first second} {
  global parent
  set parent([group_of $first]) [group_of $second]
}

# List the wire's shapes as {node layer xmin ymin xmax ymax}
# A via's boxes on its cut and both metals share one node. The router's patch rectangles are left out,
# because the Tcl API gives no access to them. They only add metal, so no open can be hidden by this.
set paths [odb::dbWirePathItr]
set path [odb::dbWirePath]
set piece [odb::dbWirePathShape]
proc wire_boxes {wire node} {
  global paths path piece
  set boxes {}
  $paths begin $wire
  while {[$paths getNextPath $path]} {
    while {[$paths getNextShape $piece]} {
      set shape [$piece cget -shape]
      if {[$shape isVia]} {
        lassign [$shape getViaXY] x y
        set via [$shape getTechVia]
        if {$via == "NULL"} {
          set via [$shape getVia]
        }
        foreach box [$via getBoxes] {
          lappend boxes [list $node [[$box getTechLayer] getName] [expr {$x + [$box xMin]}] \
            [expr {$y + [$box yMin]}] [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]]
        }
      } else {
        lappend boxes [list $node [[$shape getTechLayer] getName] \
          [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
      }
      incr node
    }
  }
  return $boxes
}

# List the net's pins as {name boxes}, with every box of a pin on the pin's own node
proc pin_boxes {net} {
  set pins {}
  set node 0
  foreach iterm [$net getITerms] {
    set boxes {}
    foreach pair [$iterm getGeometries] {
      lassign $pair layer rect
      lappend boxes [list $node [$layer getName] [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
    }
    lappend pins [list "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]" $boxes]
    incr node
  }
  foreach bterm [$net getBTerms] {
    set boxes {}
    foreach bpin [$bterm getBPins] {
      foreach box [$bpin getBoxes] {
        lappend boxes [list $node [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
    lappend pins [list [$bterm getName] $boxes]
    incr node
  }
  return $pins
}

# Join boxes that touch or overlap on the same layer
proc join_touching {boxes} {
  set layers [dict create]
  foreach box $boxes {
    dict lappend layers [lindex $box 1] [lreplace $box 1 1]
  }
  dict for {layer list} $layers {
    set list [lsort -integer -index 1 $list]
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
      lassign [lindex $list $i] a ax1 ay1 ax2 ay2
      for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $list $j] b bx1 by1 bx2 by2
        if {$bx1 > $ax2} {
          break
        }
        if {$by1 <= $ay2 && $by2 >= $ay1} {
          merge $a $b
        }
      }
    }
  }
}

# Check every signal net that has two pins or more
set checked 0
set unrouted {}
set opens {}
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [pin_boxes $net]
  if {[llength $pins] < 2} {
    continue
  }
  incr checked

  # Gather the pin and wire shapes
  set boxes {}
  foreach pin $pins {
    lappend boxes {*}[lindex $pin 1]
  }
  set wire [$net getWire]
  set wiring {}
  if {$wire != "NULL"} {
    set wiring [wire_boxes $wire [llength $pins]]
  }
  if {![llength $wiring]} {
    lappend unrouted [$net getName]
    continue
  }
  lappend boxes {*}$wiring

  # Group the shapes
  array unset parent
  foreach box $boxes {
    set parent([lindex $box 0]) [lindex $box 0]
  }
  for {set node 0} {$node < [llength $pins]} {incr node} {
    set parent($node) $node
  }
  join_touching $boxes

  # Keep the largest group of pins, and list the pins outside it
  set members [dict create]
  for {set node 0} {$node < [llength $pins]} {incr node} {
    dict lappend members [group_of $node] [lindex $pins $node 0]
  }
  if {[dict size $members] > 1} {
    set largest ""
    set size 0
    dict for {root names} $members {
      if {[llength $names] > $size} {
        set largest $root
        set size [llength $names]
      }
    }
    set loose {}
    dict for {root names} $members {
      if {$root != $largest} {
        lappend loose {*}$names
      }
    }
    lappend opens [list [$net getName] {*}[lsort $loose]]
  }
}

# Hold the unrouted count to OpenROAD's own check
set routed [design_is_routed -verbose]
if {$routed != ([llength $unrouted] == 0)} {
  error "design_is_routed gives $routed, but [llength $unrouted] nets were found without wiring"
}
if {!$checked} {
  error "no signal net with two pins or more was found"
}

# Write the report
set out [open $report w]
puts $out "checked_nets $checked"
puts $out "unrouted_nets [llength $unrouted]"
foreach name $unrouted {
  puts $out "unrouted $name"
}
puts $out "open_nets [llength $opens]"
foreach record $opens {
  puts $out "open [join $record]"
}
close $out
puts "Checked $checked nets: [llength $unrouted] unrouted, [llength $opens] open"
puts "Wrote $report"

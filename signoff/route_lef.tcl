# route_lef.tcl: route a net to every signal pin of one macro, as read from its LEF.
# Run by signoff/route_lef.py with `openroad -exit -no_init route_lef.tcl`; all inputs come from
# the environment:
#   RL_TECH_LEF  the platform's technology LEF        RL_LEF     the macro's LEF
#   RL_MACRO     macro name                           RL_DIR     run folder (every output goes here)
#   RL_MARGIN    die margin around the macro (um)     RL_THREADS OpenROAD threads
#   RL_LAYERS    signal routing layers (min-max)      RL_TRACKS  a make_tracks script ("" = make_tracks defaults)
#   RL_VLAYER, RL_HLAYER  layers of the IO pins on the bottom/top and left/right die edges
# It writes RL_DIR/design.def (die, macro, IO pins, nets), RL_DIR/drc.rpt (detailed_route),
# RL_DIR/routed.odb and RL_DIR/wires.tsv (every routed shape and every terminal shape per net,
# for the driver's connectivity check). Result lines start with `RL `; the driver reads them.
# Any failure before routing prints `RL FAIL <reason>` and exits 1.

proc fail {msg} {
  puts "RL FAIL $msg"
  exit 1
}
proc arg {name} {
  if {![info exists ::env($name)]} { fail "environment variable $name not set (run route_lef.py)" }
  return $::env($name)
}

set dir [arg RL_DIR]
set macro [arg RL_MACRO]
set_thread_count [arg RL_THREADS]

read_lef [arg RL_TECH_LEF]
if {[catch {read_lef [arg RL_LEF]} err]} {
  fail "OpenROAD discards the LEF [arg RL_LEF]: $err"
}
set db [ord::get_db]
set tech [$db getTech]
set master [$db findMaster $macro]
if {$master eq "NULL" || $master eq ""} {
  fail "no macro $macro in [arg RL_LEF] after reading it"
}
set dbu [$tech getDbUnitsPerMicron]
set mw [$master getWidth]
set mh [$master getHeight]
set margin [expr {round([arg RL_MARGIN] * $dbu)}]
set dw [expr {$mw + 2 * $margin}]
set dh [expr {$mh + 2 * $margin}]

# Signal pins of the macro as OpenROAD read them: name, direction, layer, rectangle (die coordinates,
# macro placed at (margin, margin) in R0).
set pins {}
foreach mt [$master getMTerms] {
  if {[$mt getSigType] in {POWER GROUND}} { continue }
  set best {}
  foreach mp [$mt getMPins] {
    foreach g [$mp getGeometry] {
      set l [$g getTechLayer]
      if {$l eq "NULL" || [$l getType] ne "ROUTING"} { continue }
      set r [list [expr {[$g xMin] + $margin}] [expr {[$g yMin] + $margin}] [expr {[$g xMax] + $margin}] [expr {[$g yMax] + $margin}]]
      if {$best eq ""} { set best [list [$l getName] $r] }
    }
  }
  if {$best eq ""} { fail "pin [$mt getName] has no shape on a routing layer" }
  lappend pins [list [$mt getName] [$mt getIoType] {*}$best]
}
if {[llength $pins] == 0} { fail "macro $macro has no signal pin" }

# The design: die, the macro FIXED in R0, one IO pin and one net per macro signal pin.
set f [open $dir/design.def w]
puts $f "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN route_${macro} ;"
puts $f "UNITS DISTANCE MICRONS $dbu ;\nDIEAREA ( 0 0 ) ( $dw $dh ) ;"
puts $f "COMPONENTS 1 ;\n- u0 $macro + FIXED ( $margin $margin ) N ;\nEND COMPONENTS"
puts $f "PINS [llength $pins] ;"
foreach p $pins {
  lassign $p name io
  set dir_def [expr {$io eq "OUTPUT" ? "OUTPUT" : ($io eq "INPUT" ? "INPUT" : "INOUT")}]
  puts $f "- $name + NET $name + DIRECTION $dir_def + USE SIGNAL ;"
}
puts $f "END PINS\nNETS [llength $pins] ;"
foreach p $pins {
  set name [lindex $p 0]
  puts $f "- $name ( PIN $name ) ( u0 $name ) + USE SIGNAL ;"
}
puts $f "END NETS\nEND DESIGN"
close $f
read_def $dir/design.def
set block [[$db getChip] getBlock]

if {[arg RL_TRACKS] ne ""} {
  source [arg RL_TRACKS]
} else {
  make_tracks
}

# IO pins on the die edge nearest to each macro pin, on the vertical (bottom/top) or horizontal
# (left/right) IO layer, lined up with the pin's centre.
proc um {v} { return [expr {double($v) / $::dbu}] }
foreach p $pins {
  lassign $p name io layer r
  lassign $r x0 y0 x1 y1
  set cx [expr {($x0 + $x1) / 2}]
  set cy [expr {($y0 + $y1) / 2}]
  set d [list [list bottom $cy] [list top [expr {$dh - $cy}]] [list left $cx] [list right [expr {$dw - $cx}]]]
  set edge [lindex [lsort -real -index 1 $d] 0 0]
  if {$edge in {bottom top}} {
    set il [arg RL_VLAYER]
    set y [expr {$edge eq "bottom" ? 0 : $dh}]
    set loc [list [um $cx] [um $y]]
    set w [um [[$tech findLayer $il] getWidth]]
    set size [list $w [expr {4 * $w}]]
  } else {
    set il [arg RL_HLAYER]
    set x [expr {$edge eq "left" ? 0 : $dw}]
    set loc [list [um $x] [um $cy]]
    set w [um [[$tech findLayer $il] getWidth]]
    set size [list [expr {4 * $w}] $w]
  }
  place_pin -pin_name $name -layer $il -location $loc -pin_size $size -force_to_die_boundary
  puts "RL PIN $name $layer [um $x0] [um $y0] [um $x1] [um $y1] io=$edge:$il"
}

set_routing_layers -signal [arg RL_LAYERS]
global_route -verbose
detailed_route -output_drc $dir/drc.rpt -verbose 1
set drvs [detailed_route_num_drvs]
write_db $dir/routed.odb

# Every routed shape and every terminal shape, per net (die coordinates, dbu), for the driver's
# connectivity check: `W net layer x0 y0 x1 y1 group` (shapes of one via share a group),
# `T net kind layer x0 y0 x1 y1` (kind ITERM or BTERM).
set f [open $dir/wires.tsv w]
set g 0
foreach net [$block getNets] {
  set n [$net getName]
  set wire [$net getWire]
  if {$wire ne "NULL" && $wire ne ""} {
    # The wire-path helpers are plain SWIG structs: call them in function form.
    set itr [odb::new_dbWirePathItr]
    set path [odb::new_dbWirePath]
    set ps [odb::new_dbWirePathShape]
    odb::dbWirePathItr_begin $itr $wire
    while {[odb::dbWirePathItr_getNextPath $itr $path]} {
      while {[odb::dbWirePathItr_getNextShape $itr $ps]} {
        set s [odb::dbWirePathShape_shape_get $ps]
        incr g
        if {[odb::dbShape_isVia $s]} {
          # A via: its boxes (relative to its origin) on the cut and both metals.
          lassign [odb::dbShape_getViaXY $s] vx vy
          set v [odb::dbShape_getTechVia $s]
          if {$v eq "NULL"} { set v [odb::dbShape_getVia $s] }
          foreach b [$v getBoxes] {
            set l [$b getTechLayer]
            if {$l eq "NULL"} { continue }
            puts $f "W\t$n\t[$l getName]\t[expr {[$b xMin] + $vx}]\t[expr {[$b yMin] + $vy}]\t[expr {[$b xMax] + $vx}]\t[expr {[$b yMax] + $vy}]\t$g"
          }
        } else {
          puts $f "W\t$n\t[[odb::dbShape_getTechLayer $s] getName]\t[odb::dbShape_xMin $s]\t[odb::dbShape_yMin $s]\t[odb::dbShape_xMax $s]\t[odb::dbShape_yMax $s]\t$g"
        }
      }
    }
  }
  foreach it [$net getITerms] {
    # The macro sits in R0 (DEF above): its pin shapes move by its origin.
    lassign [[$it getInst] getOrigin] ox oy
    foreach mp [[$it getMTerm] getMPins] {
      foreach b [$mp getGeometry] {
        set l [$b getTechLayer]
        if {$l eq "NULL"} { continue }
        puts $f "T\t$n\tITERM\t[$l getName]\t[expr {[$b xMin] + $ox}]\t[expr {[$b yMin] + $oy}]\t[expr {[$b xMax] + $ox}]\t[expr {[$b yMax] + $oy}]"
      }
    }
  }
  foreach bt [$net getBTerms] {
    foreach bp [$bt getBPins] {
      foreach b [$bp getBoxes] {
        puts $f "T\t$n\tBTERM\t[[$b getTechLayer] getName]\t[$b xMin]\t[$b yMin]\t[$b xMax]\t[$b yMax]"
      }
    }
  }
}
close $f
puts "RL DRVS $drvs"
puts "RL DONE"

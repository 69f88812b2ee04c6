# Picture of one schematic for the datasheet, run by make schematic-pictures

# one scale for every sheet, so that text comes out the same size on each
xschem load $env(SCHEMATIC)
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all

# that box leaves out the comment texts, so widen it by their estimated size
set file [open $env(SCHEMATIC)]
set items [read $file]
close $file
set i 0
while {$i < [llength $items]} {
  switch -- [lindex $items $i] {
    C - L - B { incr i 7 }
    N { incr i 6 }
    T {
      lassign [lrange $items [expr {$i + 1}] [expr {$i + 6}]] body x y rot flip size
      set lines [split $body \n]
      set longest 0
      foreach line $lines {
        set longest [expr {max($longest, [string length $line])}]
      }
      set x1 [expr {min($x1, $x)}]
      set y1 [expr {min($y1, $y)}]
      set x2 [expr {max($x2, $x + $longest * $size * 30)}]
      set y2 [expr {max($y2, $y + [llength $lines] * $size * 60)}]
      incr i 9
    }
    default { incr i 2 }
  }
}

set margin 20
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
set width [expr {round(($x2 - $x1) * $env(SCALE))}]
set height [expr {round(($y2 - $y1) * $env(SCALE))}]
xschem print svg $env(PICTURE) $width $height $x1 $y1 $x2 $y2

# ImageMagick's own SVG reader gives up ("nested too deeply") after a few hundred
# uses of one style class, so each element gets its class's style written out
set file [open $env(PICTURE)]
set svg [read $file]
close $file
foreach {all class body} [regexp -all -inline {\.(l[0-9]+)\{([^\}]*)\}} $svg] {
  set style [string trim [regsub -all {\s+} $body " "]]
  regsub -all "class=\"$class\"(\[^>\]*)style=\"" $svg "\\1style=\"$style " svg
  regsub -all "class=\"$class\"" $svg "style=\"$style\"" svg
}
set file [open $env(PICTURE) w]
puts -nonewline $file $svg
close $file
exit

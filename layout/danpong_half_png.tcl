# Picture of the built danpong_half for the documents: tclsh layout/danpong_half_png.tcl
# Magic flattens the GDS into CIF boxes, which are painted here layer by layer.

set width 400
set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/layout/danpong_half.gds
set cif $root/build/layout/danpong_half_flat
set png $root/doc/danpong_half.png
set rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# layers drawn, bottom first: CIF name, colour, opacity
set palette {
    NWELL  {190 190 110} 0.25
    DIFF   {40 150 40}   0.55
    POLY   {210 30 30}   0.55
    MET1   {40 60 220}   0.35
    MET2   {190 40 190}  0.35
    MET3   {20 160 160}  0.40
    MET5   {140 140 140} 0.25
    MIM    {110 50 150}  0.35
    MET6   {230 140 30}  0.30
}

if {![file exists $gds]} {
    puts stderr "no $gds: build the layout first"
    exit 1
}

# flatten in Magic; it adds .cif to the name
set script $root/build/layout/danpong_half_flat.tcl
set out [open $script w]
puts $out "gds readonly true"
puts $out "gds read $gds"
puts $out "load danpong_half"
puts $out "flatten danpong_half_flat"
puts $out "load danpong_half_flat"
puts $out "cif write $cif"
puts $out "quit -noprompt"
close $out
file delete -force $cif.cif
exec magic -dnull -noconsole -rcfile $rcfile $script >/dev/null 2>@ stderr
if {![file exists $cif.cif]} {
    puts stderr "Magic wrote no $cif.cif"
    exit 1
}

# boxes by layer, in um
set in [open $cif.cif r]
set text [read $in]
close $in
if {![regexp {DS \d+ (\d+) (\d+);} $text - scale_a scale_b]} {
    puts stderr "$cif.cif has no DS line"
    exit 1
}
set unit [expr {double($scale_a) / $scale_b / 100.0}]
set layer ""
set x_min 1e9
set y_min 1e9
set x_max -1e9
set y_max -1e9
foreach line [split $text \n] {
    set line [string trim $line " ;"]
    if {[regexp {^L (\S+)} $line - layer]} {
        continue
    }
    if {![regexp {^B (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - length height cx cy]} {
        continue
    }
    set x0 [expr {($cx - $length / 2.0) * $unit}]
    set y0 [expr {($cy - $height / 2.0) * $unit}]
    set x1 [expr {($cx + $length / 2.0) * $unit}]
    set y1 [expr {($cy + $height / 2.0) * $unit}]
    lappend boxes($layer) [list $x0 $y0 $x1 $y1]
    set x_min [expr {min($x_min, $x0)}]
    set y_min [expr {min($y_min, $y0)}]
    set x_max [expr {max($x_max, $x1)}]
    set y_max [expr {max($y_max, $y1)}]
}

# paint on white, row 0 at the top
set scale [expr {($width - 1) / ($x_max - $x_min)}]
set height [expr {int(ceil(($y_max - $y_min) * $scale)) + 1}]
for {set i 0} {$i < $width * $height} {incr i} {
    lappend red 255
    lappend green 255
    lappend blue 255
}
foreach {name colour opacity} $palette {
    if {![info exists boxes($name)]} {
        continue
    }
    lassign $colour r g b
    set keep [expr {1.0 - $opacity}]
    set painted [dict create]
    foreach box $boxes($name) {
        lassign $box x0 y0 x1 y1
        set c0 [expr {int(($x0 - $x_min) * $scale)}]
        set c1 [expr {max($c0, int(($x1 - $x_min) * $scale - 1e-9))}]
        set r0 [expr {int(($y_max - $y1) * $scale)}]
        set r1 [expr {max($r0, int(($y_max - $y0) * $scale - 1e-9))}]
        for {set row $r0} {$row <= $r1} {incr row} {
            for {set column $c0} {$column <= $c1} {incr column} {
                dict set painted [expr {$row * $width + $column}] 1
            }
        }
    }
    # each pixel takes a layer once, however many of its boxes overlap there
    foreach i [dict keys $painted] {
        lset red $i [expr {int([lindex $red $i] * $keep + $r * $opacity)}]
        lset green $i [expr {int([lindex $green $i] * $keep + $g * $opacity)}]
        lset blue $i [expr {int([lindex $blue $i] * $keep + $b * $opacity)}]
    }
}

# PNG: 8-bit RGB, every row with filter type 0
proc chunk {type body} {
    return [binary format I [string length $body]]$type$body[binary format I [zlib crc32 $type$body]]
}
set raw ""
for {set row 0} {$row < $height} {incr row} {
    append raw \x00
    set first [expr {$row * $width}]
    for {set i $first} {$i < $first + $width} {incr i} {
        append raw [binary format ccc [lindex $red $i] [lindex $green $i] [lindex $blue $i]]
    }
}
set image "\x89PNG\r\n\x1a\n"
append image [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append image [chunk IDAT [zlib compress $raw 9]] [chunk IEND ""]

file mkdir [file dirname $png]
set out [open $png wb]
puts -nonewline $out $image
close $out
puts "$png: $width x $height, [string length $image] bytes"

# One nfet_01v8 in its own isolated p-well, to try deep n-well before the OTA pair uses it.
snap internal
drc off
cellname rename (UNNAMED) dnwell_test

proc um {value} {return [expr {round($value * 200)}]}
proc paint_box {layer x1 y1 x2 y2} {box $x1 $y1 $x2 $y2; paint $layer}
proc paint_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# every tap strip gets its diffusion, contact, local interconnect and first metal
proc paint_tap {kind x1 y1 x2 y2} {
    set d [um 0.2]
    paint_box ${kind}subdiff [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
    paint_box ${kind}subdiffcont $x1 $y1 $x2 $y2
    set e [um 0.08]
    paint_box locali [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    paint_box viali $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
}
proc paint_tap_ring {kind x1 y1 x2 y2 width} {
    paint_tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    paint_tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    paint_tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# DEVICE
set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set params w 4
dict set params l 0.5
dict set params botc 0
dict set params viagl 100
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm {*}$params
select cell xm
lassign [box values] dx1 dy1 dx2 dy2

# DEEP N-WELL, ITS RING AND THE SUBSTRATE TAP
set inner [um 0.6]
set ring [um 1.43]
set x1 [expr {$dx1 - $inner}]
set y1 [expr {$dy1 - $inner}]
set x2 [expr {$dx2 + $inner}]
set y2 [expr {$dy2 + $inner}]
paint_box pwell $x1 $y1 $x2 $y2
set n1 [expr {$x1 - $ring}]
set m1 [expr {$y1 - $ring}]
set n2 [expr {$x2 + $ring}]
set m2 [expr {$y2 + $ring}]
paint_box dnwell [expr {$x1 - [um 1.03]}] [expr {$y1 - [um 1.03]}] [expr {$x2 + [um 1.03]}] [expr {$y2 + [um 1.03]}]
paint_box nwell $n1 $m1 $n2 $y1
paint_box nwell $n1 $y2 $n2 $m2
paint_box nwell $n1 $m1 $x1 $m2
paint_box nwell $x2 $m1 $n2 $m2
set t [um 0.5]
paint_tap_ring n [expr {$n1 + $t}] [expr {$m1 + $t}] [expr {$n2 - $t}] [expr {$m2 - $t}] [um 0.3]
set gap [um 1.5]
paint_tap_ring p [expr {$n1 - $gap}] [expr {$m1 - $gap}] [expr {$n2 + $gap}] [expr {$m2 + $gap}] [um 0.3]

# PORTS
set edge [um 0.1]
set cell [instance list celldef xm]
cellname filepath $cell build/dnw
writeall force $cell
set file [open build/dnw/$cell.mag]
set layer ""
set columns {}
set gates {}
set bodies {}
while {[gets $file line] >= 0} {
    if {[regexp {^<< (\w+) >>} $line -> layer]} continue
    if {$layer eq "metal1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
        lappend metal1 [list $a $b $c $d]
    }
    if {[regexp {FIXED_BBOX (-?\d+) (-?\d+)} $line -> fx fy]} {set origin [list $fx $fy]}
}
close $file

# merge the strips into shapes
set shapes {}
foreach r $metal1 {
    lassign $r a b c d
    set merged 0
    set keep {}
    foreach s $shapes {
        lassign $s e f g h
        if {$a <= $g && $c >= $e && $b <= $h && $d >= $f} {
            set a [expr {min($a, $e)}]; set b [expr {min($b, $f)}]
            set c [expr {max($c, $g)}]; set d [expr {max($d, $h)}]
        } else {
            lappend keep $s
        }
    }
    set shapes [lappend keep [list $a $b $c $d]]
}
set dx [expr {$dx1 + 53 - [lindex $origin 0]}]
set dy [expr {$dy1 + 53 - [lindex $origin 1]}]
set shapes [lsort -integer -index 0 $shapes]
foreach s $shapes {
    lassign $s a b c d
    lappend placed [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}
puts "SHAPES $placed"
lassign $placed body source gate drain
foreach {name s} [list B $body S $source G $gate D $drain] {
    lassign $s a b c d
    set xm [expr {($a + $c) / 2}]
    set ym [expr {($b + $d) / 2}]
    paint_label $name metal1 [expr {$xm - 9}] [expr {$ym - 9}] [expr {$xm + 9}] [expr {$ym + 9}]
}
set xm [expr {($n1 + $n2) / 2}]
paint_label VDD metal1 $xm [expr {$m1 + $t}] [expr {$xm + 20}] [expr {$m1 + $t + [um 0.3]}]
paint_label VSS metal1 $xm [expr {$m1 - $gap}] [expr {$xm + 20}] [expr {$m1 - $gap + [um 0.3]}]

cellname filepath dnwell_test build/dnw
writeall force dnwell_test
gds write build/gds/dnwell_test.gds
quit -noprompt

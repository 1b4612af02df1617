snap internal
drc off
cellname rename (UNNAMED) core
# The generator's cell names repeat from run to run, and Magic would read a
# stale cell of the same name back from here, so the folder starts empty.
set scratch build/gds/cells
file delete -force $scratch
file mkdir $scratch

proc um {value} {return [expr {round($value * 200)}]}
proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# RULES AND PITCHES
set row_limit [um 330]
set device_gap [um 1.4]
set finger_limit 10.0
set strip_limit 50.0
set mim_limit 30.0
set via_offset [um 0.55]
set zone_offset [um 1.3]
set track_pitch [um 0.7]
set track_half [um 0.17]
set track_gap [um 1.0]
set trunk_pitch [um 0.8]
set stub_half [um 0.13]
set m2_half [um 0.14]
set m4_half [um 0.17]
set ports {W Z X XN WA WG TB TH T0 T1 T2 T3 T4 T5 VREF IBF IBO PRE VDD VSS}
set probes {Y yc}

# NETLISTS
proc read_netlists {files} {
    global subckt_ports subckt_lines
    foreach name $files {
        set file [open $name]
        set cell ""
        while {[gets $file line] >= 0} {
            regsub {\$.*} $line "" line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            switch -nocase -glob -- [lindex $words 0] {
                .subckt {
                    set cell [lindex $words 1]
                    set subckt_ports($cell) [lrange $words 2 end]
                    set subckt_lines($cell) {}
                }
                .ends {set cell ""}
                x* {if {$cell ne ""} {lappend subckt_lines($cell) $words}}
            }
        }
        close $file
    }
}

proc flatten {cell prefix netmap} {
    global subckt_ports subckt_lines devices
    foreach words $subckt_lines($cell) {
        set params {}
        set plain {}
        foreach word $words {
            if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend plain $word
            }
        }
        set name [lindex $plain 0]
        set model [lindex $plain end]
        set nets {}
        foreach net [lrange $plain 1 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets $prefix$net
            }
        }
        if {[info exists subckt_ports($model)]} {
            set inner {}
            foreach port $subckt_ports($model) net $nets {dict set inner $port $net}
            flatten $model $prefix$name. $inner
        } else {
            if {![dict exists $params nf]} {dict set params nf 1}
            lappend devices [dict create path $prefix$name model $model nets $nets params $params]
        }
    }
}

set devices {}
read_netlists {blocks/core.sp blocks/ftfn.sp blocks/ota.sp}
set top {}
foreach port $subckt_ports(core) {dict set top $port $port}
flatten core "" $top

# DRAWN ITEMS
# An item is one generator call: a MOS with its layout fingers, a resistor as a
# row of strips joined in series, or one MIM unit.
proc mos_item {device fingers} {
    set params [dict get $device params]
    set w [dict get $params w]
    set nf [dict get $params nf]
    if {$fingers == 0} {
        set fingers [expr {$nf * int(ceil(double($w) / $nf / $::finger_limit))}]
    }
    lassign [dict get $device nets] drain gate source body
    set kind [expr {[string match *pfet* [dict get $device model]] ? "pfet" : "nfet"}]
    set item [dict create kind $kind path [dict get $device path] \
        gen [dict get $device model] w [format %.3f [expr {round(200.0 * $w / $fingers) / 200.0}]] \
        l [dict get $params l] nf $fingers nets [list $drain $gate $source $body]]
    # Under L = 0.26 the generator puts every other gate contact below the
    # channel, where the drain and source stubs leave, so each finger is drawn
    # as a device of its own.
    if {[dict get $params l] < 0.26 && $fingers > 1} {
        dict set item nf 1
        return [lrepeat $fingers $item]
    }
    return [list $item]
}
proc dummy_item {item} {
    set body [lindex [dict get $item nets] 3]
    dict set item nets [list $body $body $body $body]
    dict set item path dummy
    return $item
}
proc res_item {device} {
    set params [dict get $device params]
    set l [dict get $params l]
    set strips [expr {int(ceil(double($l) / $::strip_limit))}]
    return [dict create kind res path [dict get $device path] gen [dict get $device model] \
        w [dict get $params w] l [format %.2f [expr {double($l) / $strips}]] nf $strips \
        nets [dict get $device nets]]
}
proc cap_items {device} {
    set params [dict get $device params]
    set w [dict get $params w]
    set l [dict get $params l]
    set nx [expr {int(ceil(double($w) / $::mim_limit))}]
    set ny [expr {int(ceil(double($l) / $::mim_limit))}]
    set items {}
    for {set i 0} {$i < $nx * $ny} {incr i} {
        lappend items [dict create kind cap path [dict get $device path] gen [dict get $device model] \
            w [format %.2f [expr {double($w) / $nx}]] l [format %.2f [expr {double($l) / $ny}]] nf 1 \
            nets [dict get $device nets]]
    }
    return $items
}

# COMMON CENTROID
# Units fill the slots in reading order and slot p mirrors slot N-1-p, so every
# group with an even count has its centroid at the array's centre.
proc centroid_rows {items} {
    global row_limit device_gap
    set groups [dict create]
    foreach item $items {
        regsub {_\d+$} [dict get $item path] "" group
        dict lappend groups $group $item
    }
    set pitch [expr {[item_width [lindex $items 0]] + $device_gap}]
    set count [llength $items]
    set columns [expr {max(1, $row_limit / $pitch - 2)}]
    set rows [expr {int(ceil(double($count) / $columns))}]
    set columns [expr {int(ceil(double($count) / $rows))}]
    set slots [expr {$rows * $columns}]
    set order {}
    set singles {}
    dict for {group members} $groups {
        set pairs [expr {[llength $members] / 2}]
        for {set j 0} {$j < $pairs} {incr j} {
            lappend order [list [expr {($j + 0.5) / $pairs}] $group]
        }
        if {[llength $members] % 2} {lappend singles $group}
    }
    set order [lsort -real -index 0 $order]
    set placed [lrepeat $slots ""]
    set p 0
    foreach entry $order {
        set group [lindex $entry 1]
        set members [dict get $groups $group]
        lset placed $p [lindex $members 0]
        lset placed [expr {$slots - 1 - $p}] [lindex $members 1]
        dict set groups $group [lrange $members 2 end]
        incr p
    }
    foreach group $singles {
        lset placed $p [lindex [dict get $groups $group] 0]
        incr p
    }
    set dummy [dummy_item [lindex $items 0]]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [list $dummy]
        foreach item [lrange $placed [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] {
            lappend row [expr {$item eq "" ? $dummy : $item}]
        }
        lappend row $dummy
        lappend result $row
    }
    return $result
}

proc packed_rows {items} {
    global row_limit device_gap
    set rows {}
    set row {}
    set width 0
    foreach item $items {
        set w [expr {[item_width $item] + $device_gap}]
        if {$row ne {} && $width + $w > $row_limit} {
            lappend rows $row
            set row {}
            set width 0
        }
        lappend row $item
        incr width $w
    }
    if {$row ne {}} {lappend rows $row}
    return $rows
}

# GENERATED CELLS
# Each distinct device is generated once and its .mag is read back for the
# metal that its pins come from.
proc merge_shapes {rects} {
    set shapes {}
    foreach r $rects {
        lassign $r a b c d
        set keep {}
        foreach s $shapes {
            lassign $s e f g h
            if {$a <= $g && $c >= $e && $b <= $h && $d >= $f} {
                set a [expr {min($a, $e)}]
                set b [expr {min($b, $f)}]
                set c [expr {max($c, $g)}]
                set d [expr {max($d, $h)}]
            } else {
                lappend keep $s
            }
        }
        set shapes [lappend keep [list $a $b $c $d]]
    }
    return [lsort -integer -index 0 $shapes]
}

proc generator {item} {
    set gen [dict get $item gen]
    set w [dict get $item w]
    if {[dict get $item kind] eq "res"} {
        set gen sky130_fd_pr__res_high_po_5p73
        foreach {size name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85} {
            if {$w <= $size} {
                set gen sky130_fd_pr__res_high_po_$name
                break
            }
        }
    }
    set params [sky130::${gen}_defaults]
    dict set params w $w
    dict set params l [dict get $item l]
    switch [dict get $item kind] {
        res {
            dict set params nx [dict get $item nf]
            dict set params wmin 0.35
            dict set params wmax 0
            dict set params viagl 100
            if {[lindex [dict get $item nets] 2] ne "VSS"} {dict set params n_guard 1}
        }
        cap {}
        default {
            dict set params nf [dict get $item nf]
            dict set params botc 0
            dict set params viagl 100
        }
    }
    return [list $gen $params]
}

proc cell_of {item} {
    global cells scratch
    set key [generator $item]
    if {[info exists cells($key)]} {return $cells($key)}
    lassign $key gen params
    # The generator names a cell by a 30-bit hash of its parameters and draws
    # into an existing cell of that name, so a collision gets an extra key.
    set tag 0
    while {true} {
        set checked [sky130::${gen}_check [dict merge [sky130::${gen}_defaults] $params]]
        set def ${gen}_[magic::get_gencell_hash $checked]
        if {[cellname list exists $def] eq "0"} break
        dict set params tag [incr tag]
    }
    box 0 0 0 0
    set instance [magic::gencell_create $gen sky130 $params]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    cellname filepath $def $scratch
    writeall force $def
    set file [open $scratch/$def.mag]
    set layer ""
    set all {}
    set metal1 {}
    set metal4 {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+)} $line -> fx fy]} {set origin [list $fx $fy]}
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        lappend all [list $a $b $c $d]
        if {$layer eq "metal1"} {lappend metal1 [list $a $b $c $d]}
        if {$layer eq "metal4"} {lappend metal4 [list $a $b $c $d]}
    }
    close $file
    set x1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
    set cells($key) [dict create def $def origin $origin bbox [list $x1 $y1 $x2 $y2] \
        metal1 [merge_shapes $metal1] metal4 [merge_shapes $metal4]]
    return $cells($key)
}

proc item_width {item} {
    lassign [dict get [cell_of $item] bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Pins are {net side layer x1 x2 y} in cell coordinates, with the side
# that the stub leaves by.
proc item_pins {item} {
    set cell [cell_of $item]
    set nets [dict get $item nets]
    set shapes [dict get $cell metal1]
    set pins {}
    switch [dict get $item kind] {
        cap {
            lassign [dict get $cell metal4] plate strip
            lassign $plate a b c d
            set x [expr {($a + $c) / 2}]
            lappend pins [list [lindex $nets 0] down m4 $x $x $b]
            lassign $strip a b c d
            set x [expr {($a + $c) / 2}]
            lappend pins [list [lindex $nets 1] down m4 $x $x $b]
        }
        res {
            lassign $nets first last body
            lassign [lindex $shapes 0] a b c d
            lappend pins [list $body down m1 $a $c $b]
            set pads [lsort -integer -index 0 [lrange $shapes 1 end]]
            set strips [dict get $item nf]
            for {set s 0} {$s < $strips} {incr s} {
                set pair [lsort -integer -index 1 [lrange $pads [expr {2 * $s}] [expr {2 * $s + 1}]]]
                lappend bottoms [lindex $pair 0]
                lappend tops [lindex $pair 1]
            }
            lassign [lindex $bottoms 0] a b c d
            lappend pins [list $first down m1 $a $c $b]
            if {$strips % 2} {
                lassign [lindex $tops end] a b c d
                lappend pins [list $last up m1 $a $c $d]
            } else {
                lassign [lindex $bottoms end] a b c d
                lappend pins [list $last down m1 $a $c $b]
            }
        }
        default {
            lassign $nets drain gate source body
            lassign [lindex $shapes 0] a b c d
            lappend pins [list $body down m1 $a $c $b]
            set rest [lrange $shapes 1 end]
            set top [tcl::mathfunc::max {*}[lmap s $rest {lindex $s 1}]]
            set gates {}
            set column 0
            foreach s $rest {
                lassign $s a b c d
                if {$b == $top} {
                    lappend gates $s
                } else {
                    set net [expr {$column % 2 ? $drain : $source}]
                    lappend pins [list $net down m1 $a $c $b]
                    incr column
                }
            }
            set a [lindex $gates 0 0]
            set c [lindex $gates end 2]
            set x [expr {($a + $c) / 2}]
            lappend pins [list $gate up m1 [expr {$x - $::stub_half}] [expr {$x + $::stub_half}] [lindex $gates 0 3]]
        }
    }
    return $pins
}

# Metal that an item needs inside its own outline: the gate bar across the
# fingers and the links between resistor strips.
proc item_links {item} {
    set cell [cell_of $item]
    set shapes [dict get $cell metal1]
    set links {}
    switch [dict get $item kind] {
        res {
            set pads [lsort -integer -index 0 [lrange $shapes 1 end]]
            for {set s 0} {$s < [dict get $item nf] - 1} {incr s} {
                set left [lsort -integer -index 1 [lrange $pads [expr {2 * $s}] [expr {2 * $s + 1}]]]
                set right [lsort -integer -index 1 [lrange $pads [expr {2 * $s + 2}] [expr {2 * $s + 3}]]]
                set end [expr {$s % 2 ? 0 : 1}]
                lassign [lindex $left $end] a b c d
                lassign [lindex $right $end] e f g h
                lappend links [list $a $b $g $d]
            }
        }
        nfet - pfet {
            set rest [lrange $shapes 1 end]
            set top [tcl::mathfunc::max {*}[lmap s $rest {lindex $s 1}]]
            set gates [lsearch -all -inline -index 1 -integer $rest $top]
            lappend links [list [lindex $gates 0 0] [lindex $gates 0 1] [lindex $gates end 2] [lindex $gates end 3]]
        }
    }
    return $links
}

# ROWS
set misc_n {}
set misc_p {}
set ota_res {}
set res {}
set caps {}
foreach device $devices {
    set model [dict get $device model]
    set path [dict get $device path]
    if {[string match *cap_mim* $model]} {
        lappend caps {*}[cap_items $device]
    } elseif {[string match *res_* $model]} {
        if {[string match xota.* $path]} {lappend ota_res [res_item $device]} else {lappend res [res_item $device]}
    } elseif {[string match xota.* $path] || ([string match *nfet* $model] && [lindex [dict get $device nets] 3] ne "VSS")} {
        set params [dict get $device params]
        set key [list $model [dict get $params w] [dict get $params l] [dict get $params nf] [lindex [dict get $device nets] 3]]
        dict lappend matched $key {*}[mos_item $device [dict get $params nf]]
    } elseif {[string match *pfet* $model]} {
        lappend misc_p {*}[mos_item $device 0]
    } else {
        lappend misc_n {*}[mos_item $device 0]
    }
}

# OTA at the bottom, then the FTFN, its resistors and the MIM rows on top
set rows {}
set ota_n {}
set ota_p {}
set ota_misc_n {}
set ota_misc_p {}
dict for {key items} $matched {
    set kind [dict get [lindex $items 0] kind]
    if {[llength $items] < 4 && [lindex $key 4] in {VSS VDD}} {
        if {$kind eq "pfet"} {lappend ota_misc_p {*}$items} else {lappend ota_misc_n {*}$items}
        continue
    }
    foreach row [centroid_rows $items] {
        if {$kind eq "pfet"} {
            lappend ota_p [list $row [lindex $key 4]]
        } else {
            lappend ota_n [list $row [lindex $key 4]]
        }
    }
}
lappend rows {*}$ota_n
foreach {group body} [list $ota_misc_n VSS $ota_res VSS $ota_misc_p VDD] {
    foreach row [packed_rows $group] {lappend rows [list $row $body]}
}
lappend rows {*}$ota_p
foreach {group body} [list $misc_n VSS $misc_p VDD $res VSS $caps MIM] {
    foreach row [packed_rows $group] {lappend rows [list $row $body]}
}

# PLACEMENT ACROSS
# Rows of NMOS whose body is not VSS sit in their own deep n-well, with an
# n-well ring tied to VDD and 4.5 um kept clear around it for other wells.
set ring_inner [um 0.6]
set ring_width [um 1.43]
set well_clear [um 4.6]
set placements {}
set pins {}
set row_heights {}
set index 0
foreach entry $rows {
    lassign $entry row body
    set isolated [expr {$body ni {VSS VDD MIM}}]
    set margin [expr {$isolated ? $ring_inner + $ring_width + $well_clear : 0}]
    # MIM bottom plates keep 1.2 um from other metal3 (capm.2b)
    if {$body eq "MIM"} {set margin [um 1.2]}
    set x $margin
    set height 0
    set placed {}
    foreach item $row {
        set cell [cell_of $item]
        lassign [dict get $cell bbox] x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {$margin - $y1}]
        lappend placed [list $item $dx $dy]
        foreach pin [item_pins $item] {
            lassign $pin net side layer a c y
            lappend pins [list $index $net $side $layer [expr {$a + $dx}] [expr {$c + $dx}] [expr {$y + $dy}]]
        }
        set height [expr {max($height, $y2 - $y1)}]
        set x [expr {$x + $x2 - $x1 + $device_gap}]
    }
    if {$isolated} {
        set left [expr {$well_clear + $ring_width / 2}]
        lappend pins [list $index VDD down m1 [expr {$left - $stub_half}] [expr {$left + $stub_half}] [expr {$well_clear + $ring_width}]]
    }
    lappend placements [list $placed $isolated $margin $height [expr {$x - $device_gap + $margin}]]
    lappend row_heights [expr {$height + 2 * $margin}]
    incr index
}
set row_count $index

# CHANNELS
# Channel c lies under row c. Its lower zone takes the gates and strip ends of
# row c-1 and its upper zone the sources, drains and bodies of row c. A net
# seen in more than one zone, or labelled, has a vertical trunk.
set zones [dict create]
foreach pin $pins {
    lassign $pin row net side
    set zone [expr {$side eq "up" ? [list [expr {$row + 1}] low] : [list $row high]}]
    dict lappend zones $zone $pin
    dict set seen $net $zone 1
}
# Nets that reach a MIM row have their trunks in a spine on the left, clear of
# the plates' fourth metal. Every other trunk runs over the devices near its
# own pins, in a lane that no other trunk uses over the same channels.
set mim_nets {}
foreach pin $pins {
    lassign $pin row net
    if {[lindex $rows $row 1] eq "MIM"} {dict set mim_nets $net 1}
}
set trunks {}
dict for {net where} $seen {
    if {[dict size $where] > 1 || $net in $ports || $net in $probes} {lappend trunks $net}
}
set spine_nets [lsort [lmap net $trunks {expr {[dict exists $mim_nets $net] ? $net : [continue]}}]]
set spine [expr {([llength $spine_nets] + 3) * $trunk_pitch}]
set lanes {}
foreach net $spine_nets {
    set lane [expr {[lsearch $spine_nets $net] + 1}]
    dict set trunk_x $net [expr {$lane * $trunk_pitch}]
}
dict for {zone members} $zones {
    dict set zones $zone [lmap pin $members {
        lset pin 4 [expr {[lindex $pin 4] + $spine}]
        lset pin 5 [expr {[lindex $pin 5] + $spine}]
    }]
}
foreach net $trunks {
    if {[dict exists $trunk_x $net]} continue
    set xs {}
    set channels {}
    dict for {zone members} $zones {
        foreach pin $members {
            if {[lindex $pin 1] ne $net} continue
            lappend xs [expr {([lindex $pin 4] + [lindex $pin 5]) / 2}]
            lappend channels [lindex $zone 0]
        }
    }
    set xs [lsort -integer $xs]
    set home [expr {round(double([lindex $xs [expr {[llength $xs] / 2}]]) / $trunk_pitch)}]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    for {set step 0} {$step < 1000} {incr step} {
        set lane [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$lane * $trunk_pitch < $spine} continue
        set free 1
        foreach used [dict get [dict merge [dict create $lane {}] $lanes] $lane] {
            lassign $used a b
            if {$a <= $high && $b >= $low} {set free 0}
        }
        if {$free} break
    }
    dict lappend lanes $lane [list $low $high]
    dict set trunk_x $net [expr {$lane * $trunk_pitch}]
}

proc assign_tracks {zone_pins} {
    global trunk_x track_gap
    set spans [dict create]
    foreach pin $zone_pins {
        lassign $pin row net side layer a c
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $a)}] [expr {max($hi, $c)}]]
        } else {
            dict set spans $net [list $a $c]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
        }
        set lo [expr {$lo - [um 0.2]}]
        set hi [expr {max($hi + [um 0.2], $lo + [um 1.2])}]
        lappend order [list $net $lo $hi]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -integer -index 1 $order] {
        lassign $span net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $track_gap > $lo} {incr t}
        if {$t == [llength $ends]} {lappend ends $hi} else {lset ends $t $hi}
        dict set tracks $net [list $t $lo $hi]
    }
    return [list [llength $ends] $tracks]
}

set y 0
set row_y {}
for {set c 0} {$c <= $row_count} {incr c} {
    set low {0 {}}
    set high {0 {}}
    if {[dict exists $zones [list $c low]]} {set low [assign_tracks [dict get $zones [list $c low]]]}
    if {[dict exists $zones [list $c high]]} {set high [assign_tracks [dict get $zones [list $c high]]]}
    dict set tracks_of $c low [lindex $low 1]
    dict set tracks_of $c high [lindex $high 1]
    set base $y
    set y [expr {$y + 2 * $zone_offset + ([lindex $low 0] + [lindex $high 0]) * $track_pitch}]
    dict set channel $c [list $base $y]
    if {$c < $row_count} {
        lappend row_y $y
        set y [expr {$y + [lindex $row_heights $c]}]
    }
}

# DEVICES
set names {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $placements $r] placed isolated margin height width
    set oy [lindex $row_y $r]
    foreach entry $placed {
        lassign $entry item dx dy
        set cell [cell_of $item]
        lassign [dict get $cell origin] fx fy
        box [expr {$spine + $dx + $fx}] [expr {$oy + $dy + $fy}] [expr {$spine + $dx + $fx}] [expr {$oy + $dy + $fy}]
        getcell [dict get $cell def]
        set name [string map {. _} [dict get $item path]]
        if {[dict exists $names $name]} {
            dict incr names $name
            append name _[dict get $names $name]
        } else {
            dict set names $name 0
        }
        identify $name
        foreach link [item_links $item] {
            lassign $link a b c d
            paint_box metal1 [expr {$spine + $dx + $a}] [expr {$oy + $dy + $b}] [expr {$spine + $dx + $c}] [expr {$oy + $dy + $d}]
        }
    }
    if {$isolated} {
        set x1 [expr {$spine + $margin - $ring_inner}]
        set y1 [expr {$oy + $margin - $ring_inner}]
        set x2 [expr {$spine + $width - $margin + $ring_inner}]
        set y2 [expr {$oy + $margin + $height + $ring_inner}]
        set deep [um 1.03]
        paint_box pwell $x1 $y1 $x2 $y2
        paint_box dnwell [expr {$x1 - $deep}] [expr {$y1 - $deep}] [expr {$x2 + $deep}] [expr {$y2 + $deep}]
        set n1 [expr {$x1 - $ring_width}]
        set m1 [expr {$y1 - $ring_width}]
        set n2 [expr {$x2 + $ring_width}]
        set m2 [expr {$y2 + $ring_width}]
        paint_box nwell $n1 $m1 $n2 $y1
        paint_box nwell $n1 $y2 $n2 $m2
        paint_box nwell $n1 $m1 $x1 $m2
        paint_box nwell $x2 $m1 $n2 $m2
        # metal1 on the ring's sides only, so that the device stubs can cross it
        set t [um 0.565]
        set e [um 0.08]
        set d [um 0.2]
        foreach {a b c dd metal} [list $n1 $m1 $n2 $y1 0 $n1 $y2 $n2 $m2 0 $n1 $m1 $x1 $m2 1 $x2 $m1 $n2 $m2 1] {
            set a [expr {$a + $t}]
            set b [expr {$b + $t}]
            set c [expr {$c - $t}]
            set dd [expr {$dd - $t}]
            paint_box nsubdiff [expr {$a - $d}] [expr {$b - $d}] [expr {$c + $d}] [expr {$dd + $d}]
            paint_box nsubdiffcont $a $b $c $dd
            paint_box locali [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$dd + $e}]
            if {$metal} {
                paint_box viali $a $b $c $dd
                paint_box metal1 $a $b $c $dd
            }
        }
    }
}

# STUBS AND TRACKS
proc track_y {c zone t} {
    global channel zone_offset track_pitch
    lassign [dict get $channel $c] base ceiling
    if {$zone eq "low"} {
        return [expr {$base + $zone_offset + $t * $track_pitch}]
    }
    return [expr {$ceiling - $zone_offset - $t * $track_pitch}]
}

set v1 [um 0.13]
set v2 [um 0.14]
set v3 [um 0.16]
set m2_end [um 0.185]
foreach pin [concat {*}[dict values $zones]] {
    lassign $pin row net side layer x1 x2 y
    set oy [lindex $row_y $row]
    set x [expr {($x1 + $x2) / 2}]
    set py [expr {$oy + $y}]
    if {$side eq "up"} {
        set here [expr {$row + 1}]
        set zone low
        set edge [expr {$oy + [lindex $row_heights $row] + $via_offset}]
    } else {
        set here $row
        set zone high
        set edge [expr {$oy - $via_offset}]
    }
    lassign [dict get $tracks_of $here $zone $net] t
    set ty [track_y $here $zone $t]
    if {$layer eq "m4"} {
        paint_box metal4 [expr {$x - $m4_half}] $py [expr {$x + $m4_half}] [expr {$ty + ($ty < $py ? -$m4_half : $m4_half)}]
        paint_box via3 [expr {$x - $v3}] [expr {$ty - $v3}] [expr {$x + $v3}] [expr {$ty + $v3}]
        continue
    }
    set sign [expr {$side eq "up" ? 1 : -1}]
    paint_box metal1 [expr {$x - $stub_half}] $py [expr {$x + $stub_half}] [expr {$edge + $sign * ($v1 + [um 0.03])}]
    paint_box via1 [expr {$x - $v1}] [expr {$edge - $v1}] [expr {$x + $v1}] [expr {$edge + $v1}]
    paint_box metal2 [expr {$x - $m2_half}] [expr {$edge - $sign * ($v1 + [um 0.03])}] [expr {$x + $m2_half}] [expr {$ty + $sign * $m2_end}]
    paint_box via2 [expr {$x - $v2}] [expr {$ty - $v2}] [expr {$x + $v2}] [expr {$ty + $v2}]
}

dict for {c zones_here} $tracks_of {
    dict for {zone tracks} $zones_here {
        dict for {net track} $tracks {
            lassign $track t lo hi
            set ty [track_y $c $zone $t]
            paint_box metal3 $lo [expr {$ty - $track_half}] $hi [expr {$ty + $track_half}]
            if {[dict exists $trunk_x $net]} {
                dict lappend trunk_span $net $ty
                set x [dict get $trunk_x $net]
                paint_box via3 [expr {$x - $v3}] [expr {$ty - $v3}] [expr {$x + $v3}] [expr {$ty + $v3}]
            }
        }
    }
}

# TRUNKS AND LABELS
foreach net $trunks {
    set x [dict get $trunk_x $net]
    set ys [lsort -integer [dict get $trunk_span $net]]
    set top [expr {max([lindex $ys end] + $m4_half, [lindex $ys 0] + [um 1])}]
    paint_box metal4 [expr {$x - $m4_half}] [expr {[lindex $ys 0] - $m4_half}] [expr {$x + $m4_half}] $top
    if {$net in $ports || $net in $probes} {
        set y [lindex $ys 0]
        box [expr {$x - $m4_half}] [expr {$y - $m4_half}] [expr {$x + $m4_half}] [expr {$y + $m4_half}]
        label $net c metal4
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

select top cell
puts "core: [llength $devices] devices, $row_count rows, [llength $trunks] trunks, box [box values]"
cellname filepath core $scratch
gds write build/gds/core.gds
quit -noprompt

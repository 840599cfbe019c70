# ARKOSE-BIAS mirror array layout

# Set the column and track pitches
set pitch 3.2
set track_pitch 0.6

# List the branches from the rows' ends to their centre
set branches {iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr master}

# Set the row and track heights
set y_main 6.0
set y_cascode 16.5
set y_inner_track 12.7
set y_drain_track 22.4

proc microns {value} {
    return [format "%.3fum" $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [microns $x1] [microns $y1] [microns $x2] [microns $y2]
    paint $layer
}

proc via_at {x y} {
    paint_box metal1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_box metal2 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {cell name x y orientation} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [microns $x] [microns $y] $orientation
    identify $name
}

proc label_at {text layer x y} {
    box values [microns [expr {$x - 0.1}]] [microns [expr {$y - 0.1}]] [microns [expr {$x + 0.1}]] [microns [expr {$y + 0.1}]]
    label $text FreeSans 0.2 0 0 0 c $layer
    port make
}

# Generate the devices
# Every offset below (0.155, 4.345, 1.3 and so on) is a strip or pad edge of these generated
# devices, so redraw the wiring whenever a W or an L changes.
puts "layout: generating the devices"
set main_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 1.5 l 8.4 nf 1 guard 0 topc 0 botc 1]
set cascode_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 10 l 2 nf 1 guard 0 topc 0 botc 1]
set bias_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 0.42 l 6 nf 1 guard 0 topc 0 botc 1]
set bias_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 2 nf 1 guard 1 topc 0 botc 1]

load ab_mirror_array -silent

# Set the column order, mirrored about the centre
set columns [concat dummy $branches [lreverse $branches] dummy]
set column_count [llength $columns]
for {set k 0} {$k < $column_count} {incr k} {
    set x($k) [expr {$k * $pitch}]
}
set last [expr {$column_count - 1}]
set before_last [expr {$last - 1}]

# Place both rows
puts "layout: placing $column_count columns"
set finger_count [dict create]
for {set k 0} {$k < $column_count} {incr k} {
    set branch [lindex $columns $k]
    if {$branch eq "dummy"} {
        set suffix "dummy_$k"
    } else {
        dict incr finger_count $branch
        set suffix "${branch}_[dict get $finger_count $branch]"
    }
    place $main_cell "main_$suffix" $x($k) $y_main 90
    place $cascode_cell "cascode_$suffix" [expr {$x($k) + 1.3}] $y_cascode 0
}

# Tie the main sources to the ring
for {set k 0} {$k < $column_count} {incr k} {
    paint_box metal1 [expr {$x($k) - 0.595}] 0.4 [expr {$x($k) + 0.905}] [expr {$y_main - 4.23}]
}

# Short the dummies to vss
foreach k [list 0 $last] {
    paint_box metal1 [expr {$x($k) - 0.985}] [expr {$y_main - 4.46}] [expr {$x($k) - 0.5}] [expr {$y_main + 4.46}]
    set x_cascode [expr {$x($k) + 1.3}]
    paint_box metal1 [expr {$x_cascode - 1.26}] [expr {$y_cascode - 5.235}] [expr {$x_cascode + 1.26}] [expr {$y_cascode - 4.7}]
    paint_box metal1 [expr {$x($k) + 0.005}] [expr {$y_main + 4.23}] [expr {$x($k) + 0.305}] [expr {$y_cascode - 5.0}]
}

# Join the main gates on idac
set x_idac [expr {$x(0) - 2.0}]
paint_box metal2 [expr {$x_idac - 0.15}] [expr {$y_main - 0.15}] [expr {$x($before_last) - 0.72}] [expr {$y_main + 0.15}]
for {set k 1} {$k < $last} {incr k} {
    via_at [expr {$x($k) - 0.87}] $y_main
}

# Join the cascode gates on vcas
set vcas_bottom [expr {$y_cascode - 5.6}]
set vcas_top [expr {$y_cascode - 5.3}]
paint_box metal1 [expr {$x(1) + 0.4}] $vcas_bottom [expr {$x($before_last) + 2.2}] $vcas_top
for {set k 1} {$k < $last} {incr k} {
    set x_cascode [expr {$x($k) + 1.3}]
    paint_box metal1 [expr {$x_cascode - 0.98}] $vcas_bottom [expr {$x_cascode + 0.98}] [expr {$y_cascode - 5.005}]
}

# Connect each main drain to its cascode source
for {set k 1} {$k < $last} {incr k} {
    set x_via [expr {$x($k) + 0.155}]
    via_at $x_via [expr {$y_main + 4.345}]
    via_at $x_via [expr {$y_cascode - 4.645}]
    paint_box metal2 [expr {$x_via - 0.15}] [expr {$y_main + 4.2}] [expr {$x_via + 0.15}] [expr {$y_cascode - 4.5}]
}

# Pair the fingers of each branch on its tracks
set index 0
foreach branch $branches {
    set k_left [lsearch -exact $columns $branch]
    set k_right [lsearch -exact -start [expr {$k_left + 1}] $columns $branch]

    # Join the two cascode sources
    set y_track [expr {$y_inner_track + $index * $track_pitch}]
    set x_left [expr {$x($k_left) + 0.155}]
    set x_right [expr {$x($k_right) + 0.155}]
    paint_box metal2 [expr {$x_left - 0.15}] [expr {$y_track - 0.15}] [expr {$x_right + 0.15}] [expr {$y_track + 0.15}]
    via_at $x_left $y_track
    via_at $x_right $y_track

    # Join the two cascode drains
    set y_drain [expr {$y_drain_track + $index * $track_pitch}]
    set x_left [expr {$x($k_left) + 2.445}]
    set x_right [expr {$x($k_right) + 2.445}]
    foreach x_drain [list $x_left $x_right] {
        paint_box metal1 [expr {$x_drain - 0.115}] [expr {$y_cascode + 5.0}] [expr {$x_drain + 0.115}] [expr {$y_drain + 0.13}]
        via_at $x_drain $y_drain
    }
    if {$branch eq "master"} {
        set x_left [expr {$x_idac - 0.15}]
        set y_idac $y_drain
    }
    paint_box metal2 [expr {$x_left - 0.15}] [expr {$y_drain - 0.15}] [expr {$x_right + 0.15}] [expr {$y_drain + 0.15}]
    set drain_track($branch) [list [expr {$x_right + 0.15}] $y_drain]
    incr index
}

# Return idac from the master drain to the gates
paint_box metal2 [expr {$x_idac - 0.15}] [expr {$y_main - 0.15}] [expr {$x_idac + 0.15}] [expr {$y_idac + 0.15}]

# Place the cascode bias branch
puts "layout: placing the cascode bias branch"
set x_bias_n [expr {$x($last) + 5.5}]
set y_bias_n 4.8
set x_bias_p [expr {$x_bias_n + 1.3}]
set y_bias_p $y_cascode
place $bias_n_cell bias_n $x_bias_n $y_bias_n 90
place $bias_p_cell bias_p $x_bias_p $y_bias_p 0

# Tie the bias diode's gate to its drain and its source to the ring
paint_box metal1 [expr {$x_bias_n - 0.445}] [expr {$y_bias_n + 2.8}] [expr {$x_bias_n + 0.1}] [expr {$y_bias_n + 3.26}]
paint_box metal1 [expr {$x_bias_n - 0.055}] 0.4 [expr {$x_bias_n + 0.365}] [expr {$y_bias_n - 3.03}]

# Route vcas to the bias branch
set x_vcas [expr {$x_bias_n + 0.155}]
set y_vcas [expr {($vcas_bottom + $vcas_top) / 2.0}]
set x_vcas_start [expr {$x($before_last) + 2.05}]
via_at $x_vcas_start $y_vcas
paint_box metal2 [expr {$x_vcas_start - 0.15}] [expr {$y_vcas - 0.15}] [expr {$x_vcas + 0.15}] [expr {$y_vcas + 0.15}]
paint_box metal2 [expr {$x_vcas - 0.15}] [expr {$y_bias_n + 3.0}] [expr {$x_vcas + 0.15}] [expr {$y_bias_p + 0.15}]
via_at $x_vcas [expr {$y_bias_n + 3.145}]
via_at $x_vcas $y_bias_p

# Tie the bias source's well to its source
paint_box locali [expr {$x_bias_p + 1.06}] $y_bias_p [expr {$x_bias_p + 1.8}] [expr {$y_bias_p + 0.4}]
paint_box metal1 [expr {$x_bias_p + 1.03}] [expr {$y_bias_p + 2.0}] [expr {$x_bias_p + 1.26}] [expr {$y_bias_p + 3.6}]
paint_box metal1 [expr {$x_bias_p + 0.6}] [expr {$y_bias_p + 3.3}] [expr {$x_bias_p + 1.26}] [expr {$y_bias_p + 3.6}]

# Bring out vbp
paint_box metal1 [expr {$x_bias_p - 0.5}] [expr {$y_bias_p - 3.6}] [expr {$x_bias_p + 0.5}] [expr {$y_bias_p - 2.1}]

# Draw the guard ring on vss
puts "layout: drawing the guard ring"
set ring_left [expr {$x_idac - 1.4}]
set ring_right [expr {$x_bias_p + 3.4}]
set ring_bottom 0.0
set ring_top [expr {$y_drain_track + [llength $branches] * $track_pitch + 0.8}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
        $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top \
        [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top] {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left + 0.5}] [expr {$ring_bottom + 0.165}] [expr {$ring_right - 0.5}] [expr {$ring_bottom + 0.335}] \
        [expr {$ring_left + 0.5}] [expr {$ring_top - 0.335}] [expr {$ring_right - 0.5}] [expr {$ring_top - 0.165}] \
        [expr {$ring_left + 0.165}] [expr {$ring_bottom + 0.5}] [expr {$ring_left + 0.335}] [expr {$ring_top - 0.5}] \
        [expr {$ring_right - 0.335}] [expr {$ring_bottom + 0.5}] [expr {$ring_right - 0.165}] [expr {$ring_top - 0.5}]] {
    paint_box psc $x1 $y1 $x2 $y2
    paint_box mcon $x1 $y1 $x2 $y2
}

# Label the ports
puts "layout: labelling the ports"
label_at vdda metal1 [expr {$x_bias_p + 0.9}] [expr {$y_bias_p + 3.45}]
label_at vss metal1 [expr {($ring_left + $ring_right) / 2.0}] [expr {$ring_bottom + 0.25}]
label_at vbp metal1 $x_bias_p [expr {$y_bias_p - 3.3}]
label_at idac metal2 $x_idac [expr {$y_main + 2.0}]
foreach branch [lrange $branches 0 end-1] {
    lassign $drain_track($branch) x_end y_end
    label_at $branch metal2 [expr {$x_end - 0.2}] $y_end
}

# Set the port order of the schematic
set order 0
foreach port {vdda vss vbp idac iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ioutr} {
    port $port index $order
    incr order
}

# Check in Magic and write the GDS
select top cell
drc catchup
drc check
puts "layout: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "layout: drc [llength $boxes] x $why"
    if {[info exists ::env(LAYOUT_DEBUG)]} {
        foreach b [lrange $boxes 0 5] { puts "layout:    at $b" }
    }
}
file mkdir build/layout
gds write build/layout/ab_mirror_array.gds
puts "layout: wrote build/layout/ab_mirror_array.gds"
quit -noprompt

# Doubler stage layout, sky130

package require json

set sizes_file design/sky130/pump_stage.json
set gds_file build/sky130/pump_stage.gds

# Read sizes
if {![file exists $sizes_file]} {
    puts stderr "pump_stage: $sizes_file not found"
    exit 1
}
set handle [open $sizes_file]
set sizes [json::json2dict [read $handle]]
close $handle

set nmos_w [dict get $sizes nmos w_um]
set nmos_l [dict get $sizes nmos l_um]
set pmos_w [dict get $sizes pmos w_um]
set pmos_l [dict get $sizes pmos l_um]
set mim_unit [dict get $sizes mim unit_um]
set mim_count [dict get $sizes mim count]
foreach key {nfet pfet} device [list [dict get $sizes nmos device] [dict get $sizes pmos device]] {
    if {$device ne "${key}_01v8"} {
        puts stderr "pump_stage: device $device is not drawn by this script"
        exit 1
    }
}
if {[dict get $sizes nmos fingers] != 1 || [dict get $sizes pmos fingers] != 1} {
    puts stderr "pump_stage: only single-finger switches are drawn"
    exit 1
}
if {$mim_unit > 30.0} {
    puts stderr "pump_stage: MIM unit $mim_unit um is over the 30 um of Magic's generator"
    exit 1
}

# Paint helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    pad metal1 $x $y 0.2
    pad metal2 $x $y 0.2
    pad via1 $x $y 0.13
}

proc via2_at {x y} {
    pad metal2 $x $y 0.25
    pad metal3 $x $y 0.25
    pad via2 $x $y 0.14
}

proc via3_at {x y} {
    pad metal3 $x $y 0.3
    pad metal4 $x $y 0.3
    pad via3 $x $y 0.16
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc place {name x y} {
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x * 200 - $width / 2}] [expr {$y * 200 - $height / 2}]
    select clear
}

proc label_port {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

crashbackups stop
drc off
snap internal
cellname create pump_stage
load pump_stage
box 0 0 0 0

# Generate devices
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn1 w $nmos_w l $nmos_l nf 1 guard 1 viagl 100 botc 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn2 w $nmos_w l $nmos_l nf 1 guard 1 viagl 100 botc 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp1 w $pmos_w l $pmos_l nf 1 guard 1 viagl 100 topc 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp2 w $pmos_w l $pmos_l nf 1 guard 1 viagl 100 topc 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ca w $mim_unit l $mim_unit nx 1 ny $mim_count
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cb w $mim_unit l $mim_unit nx 1 ny $mim_count

# Capacitor columns
select cell ca
set bounds [box values]
set cap_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
set cap_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
select clear
set cap_gap 2.0
set cap_a_x [expr {$cap_width / 2.0}]
set cap_b_x [expr {$cap_width * 1.5 + $cap_gap}]
set cell_width [expr {2 * $cap_width + $cap_gap}]

# Switch rows, placed under the gap between the columns
set pitch 4.0
set x1 [expr {$cell_width / 2.0 - $pitch / 2.0}]
set x2 [expr {$x1 + $pitch}]
set y_n 5.0
set y_p [expr {$y_n + 3.0 + 1.03 + 0.4 + $pmos_w / 2.0 + 1.1}]
set cap_y [expr {$y_p + $pmos_w / 2.0 + 6.0 + $cap_height / 2.0}]
place mn1 $x1 $y_n
place mn2 $x2 $y_n
place mp1 $x1 $y_p
place mp2 $x2 $y_p
place ca $cap_a_x $cap_y
place cb $cap_b_x $cap_y

# Deep n-well with its isolated p-well at in
set well_left [expr {$x1 - 2.2}]
set well_right [expr {$x2 + 2.9}]
set well_bottom [expr {$y_n - $nmos_w / 2.0 - 2.0}]
set well_top [expr {$y_n + $nmos_w / 2.0 + 2.0}]
set band_top [expr {$y_p + $pmos_w / 2.0 + 1.6}]
rect dnwell [expr {$well_left - 1.03}] [expr {$well_bottom - 1.03}] \
    [expr {$well_right + 1.03}] [expr {$well_top + 1.03}]
rect nwell [expr {$well_left - 1.43}] [expr {$well_bottom - 1.43}] \
    [expr {$well_right + 1.43}] $band_top
box ${well_left}um ${well_bottom}um ${well_right}um ${well_top}um
erase nwell
paint pwell

# Join sources to their guard rings
foreach x [list $x1 $x2] {
    wire metal1 0.3 [expr {$x - $nmos_l / 2.0 - 0.72}] $y_n [expr {$x - $nmos_l / 2.0 - 0.2}] $y_n
    wire metal1 0.3 [expr {$x - $pmos_l / 2.0 - 0.72}] $y_p [expr {$x - $pmos_l / 2.0 - 0.2}] $y_p
}

# Input bus under the NMOS pair
set ring_n [expr {$nmos_l / 2.0 + 0.79}]
set in_y [expr {$y_n - $nmos_w / 2.0 - 1.3}]
foreach x [list $x1 $x2] {
    wire metal1 0.3 [expr {$x - $ring_n}] $in_y [expr {$x - $ring_n}] $y_n
}
wire metal1 0.4 [expr {$x1 - $ring_n}] $in_y [expr {$x2 - $ring_n}] $in_y

# Output bus over the PMOS pair
set ring_p [expr {$pmos_l / 2.0 + 0.79}]
set out_y [expr {$y_p + $pmos_w / 2.0 + 1.3}]
foreach x [list $x1 $x2] {
    wire metal1 0.3 [expr {$x - $ring_p}] $y_p [expr {$x - $ring_p}] $out_y
}
wire metal1 0.4 [expr {$x1 - $ring_p}] $out_y [expr {$x2 - $ring_p}] $out_y

# Drains to their column buses
set bus_a [expr {$x1 + 1.4}]
set bus_b [expr {$x2 + 1.4}]
foreach x [list $x1 $x2] bus [list $bus_a $bus_b] {
    wire metal1 0.3 [expr {$x + $nmos_l / 2.0 + 0.2}] $y_n $bus $y_n
    wire metal1 0.3 [expr {$x + $pmos_l / 2.0 + 0.2}] $y_p $bus $y_p
    wire metal1 0.3 $bus $y_n $bus $y_p
}

# Gate lines, NMOS top pad to PMOS bottom pad
foreach x [list $x1 $x2] {
    wire metal1 0.29 $x [expr {$y_n + $nmos_w / 2.0 + 0.3}] $x [expr {$y_p - $pmos_w / 2.0 - 0.3}]
}

# Cross-couple: a on metal1, b over it on metal2
set cross_a [expr {$y_n + $nmos_w / 2.0 + 1.6}]
set cross_b [expr {$cross_a + 1.0}]
wire metal1 0.3 $bus_a $cross_a $x2 $cross_a
via1_at $bus_b $cross_b
via1_at $x1 $cross_b
wire metal2 0.3 $x1 $cross_b [expr {$bus_b + 1.0}] $cross_b

# Raise a and b to the top plates
set riser_a_x [expr {$bus_a}]
set riser_b_x [expr {$bus_b + 1.0}]
set riser_a_y [expr {$cross_a}]
set riser_b_y [expr {$cross_b}]
via1_at $riser_a_x $riser_a_y
via2_at $riser_a_x [expr {$riser_a_y - 0.0}]
via2_at $riser_b_x $riser_b_y
set cap_bottom [expr {$cap_y - $cap_height / 2.0}]
set jog_a [expr {$cap_bottom - 2.0}]
set jog_b [expr {$cap_bottom - 3.2}]
set plate_a_x [expr {$cap_a_x - 0.73}]
set plate_b_x [expr {$cap_b_x - 0.73}]
wire metal3 0.5 $riser_a_x $riser_a_y $riser_a_x $jog_a
wire metal3 0.5 $riser_a_x $jog_a $plate_a_x $jog_a
via3_at $plate_a_x $jog_a
wire metal4 0.52 $plate_a_x $jog_a $plate_a_x [expr {$cap_bottom + 0.5}]
wire metal3 0.5 $riser_b_x $riser_b_y $riser_b_x $jog_b
wire metal3 0.5 $riser_b_x $jog_b $plate_b_x $jog_b
via3_at $plate_b_x $jog_b
wire metal4 0.52 $plate_b_x $jog_b $plate_b_x [expr {$cap_bottom + 0.5}]

# Substrate tap at vss
set tap_y [expr {$well_bottom - 3.0}]
set tap_left [expr {$x1 - 1.5}]
set tap_right [expr {$x2 + 1.5}]
rect psubdiff $tap_left [expr {$tap_y - 0.25}] $tap_right [expr {$tap_y + 0.25}]
rect psubdiffcont [expr {$tap_left + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.085}]
rect locali [expr {$tap_left + 0.1}] [expr {$tap_y - 0.17}] [expr {$tap_right - 0.1}] [expr {$tap_y + 0.17}]
rect mcon [expr {$tap_left + 0.3}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.3}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$tap_left + 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.2}]

# Plate clock ends above the columns
set cap_top [expr {$cap_y + $cap_height / 2.0}]
set strip_a [expr {$cap_a_x + $cap_width / 2.0 - 0.26}]
set strip_b [expr {$cap_b_x + $cap_width / 2.0 - 0.26}]
wire metal4 0.52 $strip_a [expr {$cap_top - 1.0}] $strip_a [expr {$cap_top + 1.0}]
wire metal4 0.52 $strip_b [expr {$cap_top - 1.0}] $strip_b [expr {$cap_top + 1.0}]

# Label inner nets and ports
box ${bus_a}um ${y_n}um ${bus_a}um ${y_n}um
label a c metal1
box ${bus_b}um ${y_n}um ${bus_b}um ${y_n}um
label b c metal1
label_port in metal1 [expr {($x1 + $x2) / 2.0 - $ring_n}] $in_y 1
label_port out metal1 [expr {($x1 + $x2) / 2.0 - $ring_p}] $out_y 2
label_port phi1 metal4 $strip_a [expr {$cap_top + 0.7}] 3
label_port phi2 metal4 $strip_b [expr {$cap_top + 0.7}] 4
label_port vss metal1 [expr {$tap_left + 0.25}] $tap_y 5

# Write the layout
file mkdir [file dirname $gds_file]
select top cell
puts "pump_stage: [format %.2f [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}]] x [format %.2f [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]] um"
gds write $gds_file
puts "pump_stage: wrote $gds_file"
quit -noprompt

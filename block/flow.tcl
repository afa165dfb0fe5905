set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build
# the block's top module, named once in block/design.txt
set handle [open $root/block/design.txt]
set design [string trim [read $handle]]
close $handle
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
    error "flow: block/design.txt names no module"
}
set out $build/block

# a failed run must leave no block of an earlier build behind
foreach suffix {odb def v gds png route.drc} {
    file delete -force $out/$design.$suffix
}
if {![info exists ::env(PDK_ROOT)]} {
    error "flow: PDK_ROOT is not set"
}
set pdk $::env(PDK_ROOT)

set tech_lef $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set cell_lef $build/views/lef/holdcell.lef
set liberty $build/views/lib/holdcell_typ_3p3V_25C.lib
set template $build/template.json
set netlist $root/block/$design.v
foreach {what path} [list "technology LEF" $tech_lef "cell LEF" $cell_lef "typical Liberty" $liberty \
                         "row template" $template "netlist" $netlist] {
    if {![file isfile $path]} {
        error "flow: $what $path is missing"
    }
}

# row template, in nm
proc template_value {text key} {
    if {![regexp "\"$key\": (\[0-9\]+)\[,\n\]" $text -> value]} {
        error "flow: build/template.json has no $key"
    }
    return $value
}
set handle [open $template]
set text [read $handle]
close $handle
foreach key {site_width height rail_width tap_width tap_distance metal1_pitch metal2_pitch} {
    set $key [template_value $text $key]
}
proc um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

source $root/block/checks.tcl
file mkdir $out
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $design

# floorplan: four rows of HvSite, longer than the tap distance so that each row needs a middle tap,
# and long enough that the cells fill at most half of them
set rows 4
set cell_width 0
foreach inst [[ord::get_db_block] getInsts] {
    set cell_width [expr {$cell_width + [[$inst getMaster] getWidth]}]
}
set sites [expr {max(($tap_distance / $site_width) + 3, 2 * $cell_width / ($site_width * $rows) + 1)}]
# rows snap to whole row heights from the die's origin
set margin_x [expr {5 * $metal2_pitch}]
set margin_y $height
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $height}]
initialize_floorplan -site HvSite \
    -die_area [list 0 0 [um [expr {$core_x + 2 * $margin_x}]] [um [expr {$core_y + 2 * $margin_y}]]] \
    -core_area [list [um $margin_x] [um $margin_y] [um [expr {$margin_x + $core_x}]] [um [expr {$margin_y + $core_y}]]]

# tracks on the cells' own grid: horizontal ones on the Metal1 pitch, vertical ones on the site centres
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset [um [expr {$margin_x % $metal2_pitch + $metal2_pitch / 2}]] -x_pitch [um $metal2_pitch] \
        -y_offset [um [expr {$margin_y % $metal1_pitch}]] -y_pitch [um $metal1_pitch]
}

# taps: tapcell puts them at twice its distance in inner rows, so it is given half the policy's
tapcell -tapcell_master hc_tap -endcap_master hc_tap -distance [um [expr {$tap_distance / 2}]] \
    -tap_prefix TAP_ -endcap_prefix ENDTAP_
check_taps hc_tap $tap_distance

# supply
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rows -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid rows -layer Metal1 -width [um $rail_width] -followpins
# the Metal4 straps stand over the end taps of the rows only, VSS on the left and VDD on the right:
# the via stack down to a rail lands Metal2 across the rail, closer than M2.b to a cell's own Metal2
# near its top or bottom edge, and the taps hold no Metal2
set strap_width [expr {$tap_width / 2}]
add_pdn_stripe -grid rows -layer Metal4 -width [um $strap_width] -pitch [um [expr {2 * $core_x}]] \
    -spacing [um [expr {$core_x - $tap_width - $strap_width}]] -offset [um [expr {$tap_width / 2}]]
add_pdn_connect -grid rows -layers {Metal1 Metal4}
pdngen

# pins and placement
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
check_placement

# routing over the cells stays off Metal1, which the cells fill
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed 1 -output_drc $out/$design.route.drc
check_route_violations $out/$design.route.drc

# fill every gap, so that NWell, pSD and ThickGateOx stay whole along the rows
filler_placement {hc_fill_x2 hc_fill_x1}
check_placement
check_rows_full

write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v

# Bit column: 16 bitcells, precharge at the top, mux half and write driver at the bottom

# Sizes in um. Rows are mirrored in pairs: the bitline and vdd contacts sit on
# the top edge of a cell and the vss contacts on its bottom edge, so each
# contact row is shared by two cells.
set cell_width 4.8
set cell_height 2.2
set rows 16
set array_top [expr {$rows * $cell_height}]

# periphery widths, as in cells/precharge.spice and cells/write_driver.spice
set precharge_width 0.5
set equaliser_width 0.42
set driver_width 1.0

# m1 tracks that run the length of the column
set x_bl 0.8
set x_dl 1.24
set x_vss_left 1.68
set x_vdd 2.4
set x_vss_right 3.12
set x_dlb 3.56
set x_blb 4.0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square of the given half-size around a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

proc device {name kind width} {
    load $name
    set parameters [dict merge [sky130::${kind}_defaults] \
        [dict create w $width l 0.15 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
    sky130::${kind}_draw $parameters
}

# poly contact with its poly and li pads stretched along the given axes
proc poly_contact {x y poly_axis {li_axis y}} {
    square pcontact $x $y 0.085
    if {$poly_axis eq "x"} {
        rect polysilicon [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    } else {
        rect polysilicon [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
    if {$li_axis eq "x"} {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# li to m2 through one mcon and one via1
proc via_stack {x y} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    square m2contact $x $y 0.13
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Devices, each drawn once by the kit's generator
device column_nfet_access sky130_fd_pr__nfet_01v8 0.42
device column_nfet_pulldown sky130_fd_pr__nfet_01v8 0.84
device column_pfet_pullup sky130_fd_pr__pfet_01v8 0.42
device column_pfet_1u sky130_fd_pr__pfet_01v8 1.0
device column_nfet_1u sky130_fd_pr__nfet_01v8 1.0
device column_pfet_precharge sky130_fd_pr__pfet_01v8 $precharge_width
device column_pfet_equaliser sky130_fd_pr__pfet_01v8 $equaliser_width
device column_nfet_driver sky130_fd_pr__nfet_01v8 $driver_width

# Bitcell
# Devices are turned by 90 degrees so that every gate is horizontal. The
# storage nodes cross on li: q at y = 1.3 to the right inverter's gate, qb at
# y = 0.9 to the left one's.
load column_bitcell

place column_nfet_pulldown 0.8 0.22 90
place column_nfet_pulldown 4.0 0.22 90
place column_nfet_access 0.8 1.98 90
place column_nfet_access 4.0 1.98 90
place column_pfet_pullup 1.95 1.98 90
place column_pfet_pullup 2.85 1.98 90

rect nwell 1.58 -0.4 3.22 [expr {$cell_height + 0.4}]

# inverter gates
rect polysilicon 1.35 0.145 1.525 0.295
rect polysilicon 1.375 0.145 1.525 2.055
rect polysilicon 1.375 1.905 1.61 2.055
rect polysilicon 3.275 0.145 3.45 0.295
rect polysilicon 3.275 0.145 3.425 2.055
rect polysilicon 3.19 1.905 3.425 2.055

# storage nodes
rect locali 0.715 0.44 0.885 1.76
rect locali 0.8 1.675 1.95 1.845
rect locali 0.715 1.215 3.515 1.385
square pcontact 3.35 1.3 0.085
rect polysilicon 3.215 1.135 3.485 1.465
rect locali 3.915 0.44 4.085 1.76
rect locali 2.85 1.675 4.0 1.845
rect locali 1.285 0.815 4.085 0.985
square pcontact 1.45 0.9 0.085
rect polysilicon 1.315 0.735 1.585 1.065

# word line: access gates strapped to m2 at both sides
rect polysilicon 0.3 1.905 0.5 2.055
rect polysilicon 4.3 1.905 4.5 2.055
foreach x {0.3 4.5} {
    poly_contact $x 1.95 x
    via_stack $x 1.95
}
rect metal2 0 1.82 $cell_width 2.08

# vss on the bottom edge, with substrate taps shared with the next column
rect locali -0.165 -0.085 1.765 0.085
rect locali 3.035 -0.085 4.965 0.085
foreach x [list 0 $cell_width] {
    rect psubstratepdiff [expr {$x - 0.085}] -0.21 [expr {$x + 0.085}] 0.21
    square psubstratepcontact $x 0 0.085
}
square viali $x_vss_left 0 0.085
square viali $x_vss_right 0 0.085

# vdd on the top edge, well tap on the bottom edge
rect locali 1.72 2.115 3.08 2.285
square viali $x_vdd $cell_height 0.085
square nsubstratendiff $x_vdd 0 0.205
square nsubstratencontact $x_vdd 0 0.085
rect locali 2.235 -0.085 2.565 0.085
square viali $x_vdd 0 0.085

# bitline contacts on the top edge
square viali $x_bl $cell_height 0.085
square viali $x_blb $cell_height 0.085

# m1 tracks
foreach x [list $x_bl $x_vss_left $x_vdd $x_vss_right $x_blb] {
    rect metal1 [expr {$x - 0.115}] -0.145 [expr {$x + 0.115}] [expr {$cell_height + 0.145}]
}

# Column
load column

for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        place column_bitcell 0 [expr {($rows - 1 - $row) * $cell_height}]
    } else {
        place column_bitcell 0 [expr {($rows - $row) * $cell_height}] v
    }
}

# Precharge and equaliser
# The generator draws a pfet's nwell 0.31 um past its diffusion, so the
# periphery pfets sit further from the array's ndiff than the diffusion rules
# alone need. The periphery nwell spans the full width, to merge with the next
# column's instead of sitting 0.95 um from it.
set y_pull [expr {$array_top + 1.35}]
set y_pre [expr {$array_top + 2.05}]
set y_equal [expr {$y_pre + 0.33 + $equaliser_width / 2}]
set y_well_top [expr {$y_equal + $equaliser_width / 2 + 0.31}]
set y_top [expr {$y_well_top + 0.07}]

place column_pfet_precharge 1.02 $y_pull
place column_pfet_precharge 3.78 $y_pull
place column_pfet_equaliser 2.4 $y_equal
rect nwell 1.43 $array_top 3.37 [expr {$array_top + 0.52}]
rect nwell 0 [expr {$array_top + 0.52}] $cell_width $y_well_top

# pre_n gate line
rect polysilicon 0.945 [expr {$y_pre - 0.075}] 3.855 [expr {$y_pre + 0.075}]
rect polysilicon 0.945 [expr {$y_pull + $precharge_width / 2}] 1.095 $y_pre
rect polysilicon 3.705 [expr {$y_pull + $precharge_width / 2}] 3.855 $y_pre
rect polysilicon 2.325 $y_pre 2.475 [expr {$y_equal - $equaliser_width / 2}]
poly_contact $x_vdd $y_pre y x
via_stack $x_vdd $y_pre
rect metal2 0 [expr {$y_pre - 0.15}] $cell_width [expr {$y_pre + 0.15}]

# pull-ups to vdd
square viali $x_bl $y_pull 0.085
square viali $x_blb $y_pull 0.085
rect locali $x_dl [expr {$y_pull - 0.085}] $x_dlb [expr {$y_pull + 0.085}]
via_stack $x_vdd $y_pull
rect metal2 0 [expr {$y_pull - 0.15}] $cell_width [expr {$y_pull + 0.15}]

# equaliser across the pair
rect locali 0.715 [expr {$y_equal - 0.085}] 2.265 [expr {$y_equal + 0.085}]
rect locali 2.535 [expr {$y_equal - 0.085}] 4.085 [expr {$y_equal + 0.085}]
square viali $x_bl $y_equal 0.085
square viali $x_blb $y_equal 0.085

# vss strap above the array
set y_vss [expr {$array_top + 0.6}]
foreach x [list $x_vss_left $x_vss_right] {
    rect metal1 [expr {$x - 0.16}] [expr {$y_vss - 0.145}] [expr {$x + 0.16}] [expr {$y_vss + 0.145}]
    square m2contact $x $y_vss 0.13
    rect metal1 [expr {$x - 0.115}] $array_top [expr {$x + 0.115}] $y_vss
}
rect metal2 0 [expr {$y_vss - 0.15}] $cell_width [expr {$y_vss + 0.15}]

# rows below the array
set y_mux_p -1.35
set y_sel_n -2.02
set y_mux_n -3.0
set y_sel -3.67
set y_wen -4.09
set y_write [expr {$y_wen - 0.46 - $driver_width / 2}]
set y_data [expr {$y_write - $driver_width / 2 - 0.3}]
set y_bottom [expr {$y_data - 0.35}]

# vdd track up to its strap, bitlines from the write driver to the top edge
rect metal1 [expr {$x_vdd - 0.115}] -0.15 [expr {$x_vdd + 0.115}] $y_pull
rect metal1 [expr {$x_bl - 0.115}] [expr {$y_write - 0.145}] [expr {$x_bl + 0.115}] $y_top
rect metal1 [expr {$x_blb - 0.115}] [expr {$y_write - 0.145}] [expr {$x_blb + 0.115}] $y_top

# Mux half, pfets under the array and nfets below them
place column_pfet_1u 1.02 $y_mux_p
place column_pfet_1u 3.78 $y_mux_p
place column_nfet_1u 1.02 $y_mux_n
place column_nfet_1u 3.78 $y_mux_n
rect nwell 1.43 -0.52 3.37 0
rect nwell 0 -2.16 $cell_width -0.52

foreach y [list $y_mux_p $y_mux_n] {
    foreach x [list $x_bl $x_dl $x_dlb $x_blb] {
        square viali $x $y 0.085
    }
}
rect metal1 [expr {$x_dl - 0.115}] $y_bottom [expr {$x_dl + 0.115}] [expr {$y_mux_p + 0.145}]
rect metal1 [expr {$x_dlb - 0.115}] $y_bottom [expr {$x_dlb + 0.115}] [expr {$y_mux_p + 0.145}]

# sel_n and sel gate lines
rect polysilicon 0.135 [expr {$y_sel_n - 0.075}] 3.855 [expr {$y_sel_n + 0.075}]
poly_contact 0.3 $y_sel_n x
via_stack 0.3 $y_sel_n
rect metal2 0.23 $y_bottom 0.37 $y_sel_n
rect polysilicon 0.945 [expr {$y_sel - 0.075}] 4.665 [expr {$y_sel + 0.075}]
poly_contact 4.5 $y_sel x
via_stack 4.5 $y_sel
rect metal2 4.43 $y_bottom 4.57 $y_sel

# Write driver: wen device next to the bitline, data device next to vss
place column_nfet_driver 1.02 $y_write
place column_nfet_driver 1.46 $y_write
place column_nfet_driver 3.78 $y_write
place column_nfet_driver 3.34 $y_write

rect polysilicon 0.945 [expr {$y_wen - 0.075}] 3.855 [expr {$y_wen + 0.075}]
rect polysilicon 0.945 [expr {$y_write + $driver_width / 2}] 1.095 $y_wen
rect polysilicon 3.705 [expr {$y_write + $driver_width / 2}] 3.855 $y_wen
poly_contact $x_vdd $y_wen x
via_stack $x_vdd $y_wen
rect metal2 2.33 $y_bottom 2.47 $y_wen

square viali $x_bl $y_write 0.085
square viali $x_blb $y_write 0.085
rect locali $x_vss_left [expr {$y_write - 0.085}] $x_vss_right [expr {$y_write + 0.085}]
square viali $x_vss_left $y_write 0.085
square viali $x_vss_right $y_write 0.085
rect metal1 [expr {$x_vss_left - 0.115}] [expr {$y_write - 0.145}] [expr {$x_vss_left + 0.115}] 0
rect metal1 [expr {$x_vss_right - 0.115}] [expr {$y_write - 0.145}] [expr {$x_vss_right + 0.115}] 0

# substrate tap between the driver stacks
square psubstratepdiff $x_vdd $y_write 0.205
square psubstratepcontact $x_vdd $y_write 0.085

# d_n and d gates, led out on m2 beside wen
rect polysilicon 1.385 $y_data 1.535 [expr {$y_write - $driver_width / 2}]
rect polysilicon 3.265 $y_data 3.415 [expr {$y_write - $driver_width / 2}]
poly_contact 1.46 $y_data y x
poly_contact 3.34 $y_data y x
rect locali 1.375 [expr {$y_data - 0.085}] 1.985 [expr {$y_data + 0.085}]
rect locali 2.815 [expr {$y_data - 0.085}] 3.425 [expr {$y_data + 0.085}]
via_stack 1.9 $y_data
via_stack 2.9 $y_data
rect metal2 1.83 $y_bottom 1.97 $y_data
rect metal2 2.83 $y_bottom 2.97 $y_data

# Ports, in the schematic's order
port_label bl metal1 0.685 [expr {$y_top - 0.3}] 0.915 $y_top 1
port_label blb metal1 3.885 [expr {$y_top - 0.3}] 4.115 $y_top 2
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        set y [expr {($rows - 1 - $row) * $cell_height + 1.95}]
    } else {
        set y [expr {($rows - $row) * $cell_height - 1.95}]
    }
    port_label wl$row metal2 0 [expr {$y - 0.13}] 0.2 [expr {$y + 0.13}] [expr {$row + 3}]
}
port_label pre_n metal2 0 [expr {$y_pre - 0.15}] 0.2 [expr {$y_pre + 0.15}] 19
set y_pin [expr {$y_bottom + 0.2}]
port_label sel metal2 4.43 $y_bottom 4.57 $y_pin 20
port_label sel_n metal2 0.23 $y_bottom 0.37 $y_pin 21
port_label wen metal2 2.33 $y_bottom 2.47 $y_pin 22
port_label d metal2 2.83 $y_bottom 2.97 $y_pin 23
port_label d_n metal2 1.83 $y_bottom 1.97 $y_pin 24
port_label dl metal1 1.125 $y_bottom 1.355 $y_pin 25
port_label dlb metal1 3.445 $y_bottom 3.675 $y_pin 26
port_label vdd metal2 0 [expr {$y_pull - 0.15}] 0.2 [expr {$y_pull + 0.15}] 27
port_label vss metal2 0 [expr {$y_vss - 0.15}] 0.2 [expr {$y_vss + 0.15}] 28

select top cell
drc check
drc catchup
puts "column: [drc list count total] drc errors"
gds write build/gds/column.gds
quit -noprompt

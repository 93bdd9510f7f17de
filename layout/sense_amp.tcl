# Sense amplifier layout from the kit's device generators, run from the project root by make

set top sense_amp
set out_gds build/gds/sense_amp.gds

# The kit's SRAM macros hold a cell of the same name, so nothing is read from the search path
path search .

# geometry helpers, coordinates in um
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vertical wire of width w
proc vwire {layer x y1 y2 {w 0.23}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# horizontal wire of width w
proc hwire {layer y x1 x2 {w 0.23}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# via1 with its metal stretched along y, or along x beside a diffusion edge
proc via1 {x y {along y}} {
    if {$along == "y"} {set dx 0.13; set dy 0.18} else {set dx 0.16; set dy 0.13}
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# tap strip with its rail on metal1, kind p (substrate) or n (well)
proc tap_strip {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    hwire m1 $y $x1 $x2 0.5
}

proc label_port {name layer x y index} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

# One device cell from the kit's generator. The height of the diffusion center
# above the cell origin and of the gate contacts above that center are read
# back from the drawn cell, because the generator centers the whole cell.
proc device {name kind gate params} {
    global top device_offset device_pad
    load ${top}_$name -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    box values [um -10] [um -10] [um 10] [um 10]
    select area $gate
    set gate_box [select bbox]
    select area pc
    set pad_box [select bbox]
    select clear
    set center [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 400.0}]
    set pad [expr {([lindex $pad_box 1] + [lindex $pad_box 3]) / 400.0}]
    set device_offset($name) $center
    set device_pad($name) [expr {$pad - $center}]
}

# place a device cell with its diffusion center at x, y
proc place {name x y {orient 0}} {
    global top device_offset
    set d $device_offset($name)
    switch $orient {
        0   {set ox $x; set oy [expr {$y - $d}]}
        90  {set ox [expr {$x - $d}]; set oy $y}
        270 {set ox [expr {$x + $d}]; set oy $y}
    }
    if {$orient == 0} {
        getcell ${top}_$name child 0 0 parent [um $ox] [um $oy]
    } else {
        getcell ${top}_$name $orient child 0 0 parent [um $ox] [um $oy]
    }
}

# device cells
device latch   sky130_fd_pr__nfet_01v8 nfet {w 1 l 0.3 nf 4 guard 0 topc 1 botc 0}
device latchb  sky130_fd_pr__nfet_01v8 nfet {w 1 l 0.3 nf 4 guard 0 topc 0 botc 1}
device load    sky130_fd_pr__pfet_01v8 pfet {w 1 l 0.3 nf 2 guard 0 topc 0 botc 1}
device iso     sky130_fd_pr__pfet_01v8 pfet {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
device tail    sky130_fd_pr__nfet_01v8 nfet {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
device nout    sky130_fd_pr__nfet_01v8 nfet {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device pout    sky130_fd_pr__pfet_01v8 pfet {w 1.26 l 0.15 nf 1 guard 0 topc 1 botc 0}
device pen     sky130_fd_pr__pfet_01v8 pfet {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}

load $top -silent
box values 0 0 0 0

# Floorplan, top to bottom: isolation and loads in the upper well, the two
# latch rows, the tail, the substrate rail, then the sae_n inverter and the
# two NOR gates with their pfets in the lower well. The cell is mirrored about
# x = 0, with s on the left trunk and sb on the right one.
set trunk 3.0
set link 3.6
set edge 3.75

# rows (diffusion centers and gate contact rows)
set y_vss 0.0
set y_tail 1.0
set y_pad2 2.2
set y_latch2 [expr {$y_pad2 - $device_pad(latchb)}]
set y_bar2 [expr {$y_latch2 + 0.5 + 0.63}]
set y_band [expr {$y_bar2 + 1.1}]
set y_bar1 [expr {$y_band + 0.425}]
set y_latch1 [expr {$y_bar1 + 0.15 + 0.2 + 0.5}]
set y_pad1 [expr {$y_latch1 + $device_pad(latch)}]
set y_cross_sb [expr {$y_pad1 + 0.8}]
set y_sae [expr {$y_cross_sb + 0.55}]
set y_cross_s [expr {$y_sae + 0.55}]
set y_padp [expr {$y_cross_s + 0.55}]
set y_load [expr {$y_padp - $device_pad(load)}]
set y_topbar [expr {$y_load + 0.5 + 0.315}]
set y_vddt [expr {$y_load + 1.41}]

set y_nout -1.18
set y_padn [expr {$y_nout + $device_pad(nout)}]
set y_outbar [expr {$y_nout + 0.21 + 0.315}]
set y_enable -2.0
set y_saen -2.6
set y_padpo -3.2
set y_pout [expr {$y_padpo - $device_pad(pout)}]
set y_pen [expr {$y_padpo - $device_pad(pen)}]
set y_seriesbar [expr {$y_pout - 0.63 - 0.315}]
set y_vddb [expr {$y_seriesbar - 0.545}]

# upper well: isolation pfets and loads
place iso  -1.6 $y_load
place load  0.0 $y_load
place iso   1.6 $y_load
rect nwell [expr {-$edge - 0.25}] [expr {$y_load - 1.0}] [expr {$edge + 0.25}] [expr {$y_vddt + 0.45}]
tap_strip n [expr {-$edge}] $edge $y_vddt

# latch rows, common centroid with a dummy at each end:
# upper row s s | tail | sb sb, lower row sb sb | tail | s s
place latch  0.0 $y_latch1
place latchb 0.0 $y_latch2

# tail, two 1 um fingers turned on their side, one either side of the latch
place tail -2.1 $y_tail 270
place tail  2.1 $y_tail 90

# substrate rail
tap_strip p -2.45 2.45 $y_vss

# output stage: sae_n inverter in the middle, the out_n NOR on the left, out on the right
foreach x {-2.2 -1.1 0.0 1.1 2.2} {
    place nout $x $y_nout
}
foreach x {-2.2 -1.1 1.1 2.2} {
    place pout $x $y_pout
}
place pen 0.0 $y_pen
rect nwell [expr {-$edge - 0.25}] [expr {$y_vddb - 0.45}] [expr {$edge + 0.25}] -3.0
tap_strip n [expr {-$edge}] $edge $y_vddb

# s and sb trunks
vwire m1 [expr {-$trunk}] $y_enable [expr {$y_topbar + 0.115}] 0.3
vwire m1 $trunk $y_enable [expr {$y_topbar + 0.115}] 0.3

# supply links between the two vdd rails
foreach x [list [expr {-$link}] $link] {
    via1 $x $y_vddt
    via1 $x $y_vddb
    vwire m2 $x $y_vddb $y_vddt 0.26
}

# isolation and load drains joined above the upper row, vdd strip to the rail
foreach side {-1 1} {
    set xs [expr {$side * 0.59}]
    set xi [expr {$side * 1.38}]
    vwire m1 $xs $y_load $y_topbar
    vwire m1 $xi $y_load $y_topbar
    hwire m1 $y_topbar $xs [expr {$side * $trunk}]
}
vwire m1 0.0 $y_load $y_vddt

# gates of the loads and the upper latch row share a line, sb on the left and s
# on the right, each crossed over to its trunk
foreach side {-1 1} {
    vwire m1 [expr {$side * 0.295}] $y_pad1 $y_padp 0.29
}
via1 -0.295 $y_cross_sb
hwire m2 $y_cross_sb -0.295 $trunk 0.2
via1 $trunk $y_cross_sb
via1 0.295 $y_cross_s
hwire m2 $y_cross_s 0.295 [expr {-$trunk}] 0.2
via1 [expr {-$trunk}] $y_cross_s

# sae to the isolation gates and down the middle on metal3. Its track lies
# midway between the two cross-coupling tracks, and each of these crosses one
# isolation gate line, so that s and sb see the same kick from sae.
foreach side {-1 1} {
    vwire m1 [expr {$side * 1.6}] [expr {$y_cross_sb - 0.3}] $y_padp 0.29
    via1 [expr {$side * 1.6}] $y_sae
}
hwire m2 $y_sae -1.6 1.6 0.2
via2 0.0 $y_sae
vwire m3 0.0 $y_enable $y_sae 0.3

# LVS drops a dummy only when all its terminals are shorted, and one with its
# gate on vss stays in as an extra device. Each dummy gate is therefore tied
# round the row end to the drain that it shares.
foreach side {-1 1} {
    set x [expr {$side * 0.885}]
    set xr [expr {$side * 1.55}]
    hwire m1 $y_pad1 $x $xr 0.2
    vwire m1 $xr $y_bar1 [expr {$y_pad1 + 0.1}] 0.14
    hwire m1 $y_pad2 $x $xr 0.2
    vwire m1 $xr [expr {$y_pad2 - 0.1}] $y_bar2 0.14
    hwire m1 $y_bar2 [expr {$side * 1.295}] [expr {$side * 1.62}] 0.2
}

# channel between the latch rows: upper row drains on m1 to their own trunks,
# lower row drains cross over on metal2, tail in the middle
foreach x {-1.18 -0.59 0.59 1.18} {
    vwire m1 $x $y_bar1 $y_latch1
    vwire m1 $x $y_latch2 [expr {$y_bar2 + 0.43}]
}
hwire m1 $y_bar1 -0.475 [expr {-$trunk}] 0.3
hwire m1 $y_bar1 0.475 $trunk 0.3
rect m1 -1.295 [expr {$y_bar2 - 0.43}] -0.475 [expr {$y_bar2 + 0.43}]
rect m1 0.475 [expr {$y_bar2 - 0.43}] 1.295 [expr {$y_bar2 + 0.43}]
via1 -0.885 [expr {$y_bar2 + 0.25}]
hwire m2 [expr {$y_bar2 + 0.25}] -0.885 $trunk 0.2
via1 $trunk [expr {$y_bar2 + 0.25}]
via1 0.885 [expr {$y_bar2 - 0.25}]
hwire m2 [expr {$y_bar2 - 0.25}] 0.885 [expr {-$trunk}] 0.2
via1 [expr {-$trunk}] [expr {$y_bar2 - 0.25}]
vwire m1 0.0 $y_latch2 $y_latch1
hwire m1 $y_band -1.9 1.9
foreach side {-1 1} {
    vwire m1 [expr {$side * 1.9}] [expr {$y_tail + 0.22}] [expr {$y_band + 0.115}]
}

# lower latch row gates to the trunks
via1 -0.295 $y_pad2 x
hwire m2 $y_pad2 -0.295 [expr {-$trunk}] 0.2
via1 [expr {-$trunk}] $y_pad2
via1 0.295 $y_pad2 x
hwire m2 $y_pad2 0.295 $trunk 0.2
via1 $trunk $y_pad2

# tail gates to sae, tail sources to the rail
foreach side {-1 1} {
    via1 [expr {$side * (2.1 + $device_pad(tail))}] $y_tail
    vwire m1 [expr {$side * 2.1}] $y_vss [expr {$y_tail - 0.22}] 0.3
}
hwire m2 $y_tail [expr {-2.1 - $device_pad(tail)}] [expr {2.1 + $device_pad(tail)}] 0.2
via2 0.0 $y_tail

# output nfets: sources up to the rail, drains joined under it
foreach x {-2.42 -0.88 -0.22 0.88 2.42} {
    vwire m1 $x $y_nout $y_vss
}
foreach side {-1 1} {
    vwire m1 [expr {$side * 1.98}] $y_nout $y_outbar
    vwire m1 [expr {$side * 1.32}] $y_nout $y_outbar
    hwire m1 $y_outbar [expr {$side * 1.98}] [expr {$side * 1.32}] 0.36
}
vwire m1 0.22 $y_nout $y_outbar
hwire m1 $y_outbar 0.22 0.62
vwire m1 0.55 [expr {$y_enable - 0.1}] [expr {$y_outbar + 0.115}] 0.14

# output gates: nfet and pfet of each position share a line
foreach x {-2.2 -1.1 0.0 1.1 2.2} {
    vwire m1 $x $y_padpo $y_padn 0.29
}
hwire m1 $y_enable -2.2 [expr {-$trunk}] 0.2
hwire m1 $y_enable 2.2 $trunk 0.2
hwire m1 $y_enable 0.48 1.1 0.2
via1 0.0 $y_enable
via2 0.0 $y_enable
via1 -1.1 $y_saen
via1 1.1 $y_saen
hwire m2 $y_saen -1.1 1.1 0.2

# sae_n inverter pfet drain
via1 0.22 $y_pen
rect m2 0.09 [expr {$y_pen - 0.18}] 0.65 [expr {$y_pen + 0.18}]
vwire m2 0.55 $y_pen [expr {$y_saen + 0.1}] 0.2

# output pfets: series nodes joined under the row, vdd strips to the rail
foreach side {-1 1} {
    vwire m1 [expr {$side * 1.98}] $y_seriesbar $y_pout
    vwire m1 [expr {$side * 1.32}] $y_seriesbar $y_pout
    hwire m1 $y_seriesbar [expr {$side * 1.98}] [expr {$side * 1.32}]
    vwire m1 [expr {$side * 0.88}] $y_vddb $y_pout
}
vwire m1 -0.22 $y_vddb $y_pen

# outputs on metal2 from the nfet drains down to the pfet drains
foreach side {-1 1} {
    set x [expr {$side * 1.65}]
    via1 $x $y_outbar
    vwire m2 $x $y_pout $y_outbar 0.2
    hwire m2 $y_pout $x [expr {$side * 2.42}] 0.2
    via1 [expr {$side * 2.42}] $y_pout
}

# ports
vwire m1 -1.82 [expr {$y_load - 0.3}] [expr {$y_load + 0.3}]
vwire m1 1.82 [expr {$y_load - 0.3}] [expr {$y_load + 0.3}]
label_port dl m1 -1.82 $y_load 1
label_port dlb m1 1.82 $y_load 2
label_port sae m3 0.0 [expr {$y_sae - 1.0}] 3
label_port out m2 1.65 [expr {$y_pout + 1.0}] 4
label_port out_n m2 -1.65 [expr {$y_pout + 1.0}] 5
label_port vdd m1 0.0 $y_vddt 6
label_port vss m1 0.0 $y_vss 7

gds write $out_gds
quit -noprompt

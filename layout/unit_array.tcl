# run with: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/unit_array.tcl
file mkdir build/layout
cd build/layout
snap internal

# site map, top row first (row 24) and column 0 on the left
# k: ramp unit k, f: fixed unit (in on vdd), t0..t4: trim group, s: spare (in on vss)
# units 2j and 2j+1 sit point-symmetric about the centre; pairs alternate near and far from it
set site_map {
      f   f   f   f   f   f   f   f   f   f   f   f   f   f   f   f
      2  10  26  42  50  66  74  82  86  78  70  54  46  30  14   6
     18  34  58  98 106 122 138 146 150 142 126 110 102  62  38  22
      f   f   f   f   f   f   f   f   f   f   f   f   f   f   f   f
     90 114 154 170 194 210 234 242 246 238 214 198 174 158 118  94
    130 162 186 218 250 221 213 205 201 209 217 254 222 190 166 134
      f   f   f   f   f   f   f   f   f   f   f   f   f   f   f   f
    178 226 229 181 165 133 117 109 105 113 129 161 177 225 230 182
    202 245 189 157 125  93  77  61  57  73  89 121 153 185 241 206
     t4  t3  t4   f  t4  t3  t4   f   f  t4  t3  t4   f  t4  t3  t4
    253 197 149 101  69  45  29  21  17  25  41  65  97 145 193 249
    237 173 141  85  53  37  13   5   1   9  33  49  81 137 169 233
      f  t1   f  t2   f   f  t2  t0   s  t2   f   f  t2   f  t1   f
    232 168 136  80  48  32   8   0   4  12  36  52  84 140 172 236
    248 192 144  96  64  40  24  16  20  28  44  68 100 148 196 252
     t4  t3  t4   f  t4  t3  t4   f   f  t4  t3  t4   f  t4  t3  t4
    207 240 184 152 120  88  72  56  60  76  92 124 156 188 244 203
    183 231 224 176 160 128 112 104 108 116 132 164 180 228 227 179
      f   f   f   f   f   f   f   f   f   f   f   f   f   f   f   f
    135 167 191 223   s 216 208 200 204 212 220 251 219 187 163 131
     95 119 159 175 199 215 239 247 243 235 211 195 171 155 115  91
      f   f   f   f   f   f   f   f   f   f   f   f   f   f   f   f
     23  39  63 103 111 127 143 151 147 139 123 107  99  59  35  19
      7  15  31  47  55  71  79  87  83  75  67  51  43  27  11   3
      f   f   f   f   f   f   f   f   f   f   f   f   f   f   f   f
}
set rows 25
set cols 16

proc site_at {row col} {
    global site_map rows cols
    return [lindex $site_map [expr {($rows - 1 - $row) * $cols + $col}]]
}

# site pitch and channel, um
set site_w 19.0
set site_h 13.4
set stub_y 3.01
set track_x0 0.9
set track_pitch 0.4
set ramp_tracks 8
set trim_tracks 3

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    if {$port} {
        port make
    }
}

# devices: name, model, w, l, centre, gate contact side
set devices {
    xsource  sky130_fd_pr__pfet_01v8     4.1  8.2  11.0 8.4 top
    xcascode sky130_fd_pr__pfet_01v8_lvt 6    1.5  17.1 9.4 top
    xout     sky130_fd_pr__pfet_01v8_lvt 0.5  0.35 15.4 4.3 bottom
    xdump    sky130_fd_pr__pfet_01v8_lvt 0.5  0.35 17.2 4.3 bottom
    xn1      sky130_fd_pr__nfet_01v8     0.42 0.15 6.8  2.0 top
    xp1      sky130_fd_pr__pfet_01v8_hvt 0.42 2    7.5  4.3 bottom
    xn2      sky130_fd_pr__nfet_01v8_lvt 1    0.15 10.0 2.0 top
    xp2      sky130_fd_pr__pfet_01v8_hvt 0.42 4    12.0 4.3 bottom
}

foreach {name model w l x y side} $devices {
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 \
        topc $top botc [expr {!$top}]]
    set device_cell($name) $cell
}

proc place_devices {} {
    global devices device_cell
    foreach {name model w l x y side} $devices {
        # a gate contact on one side only moves the channel off the cell's origin
        set shift [expr {[string match *nfet* $model] ? 0.155 : 0.18}]
        set y [expr {$side eq "top" ? $y + $shift : $y - $shift}]
        box values 0 0 0 0
        getcell $device_cell($name) child 0 0 parent [um $x] [um $y]
        identify $name
    }
}

# wells, taps, rails and the array's grid lines, the same in every site
proc draw_frame {} {
    global site_w site_h
    set w $site_w
    set h $site_h

    # substrate tap and vss rail
    rect psd 0.3 0.3 [expr {$w - 0.3}] 0.8
    rect psc 0.5 0.465 [expr {$w - 0.5}] 0.635
    rect locali 0.4 0.38 [expr {$w - 0.4}] 0.72
    rect mcon 0.5 0.465 [expr {$w - 0.5}] 0.635
    rect metal1 0 0.31 $w 0.79

    # n-well and its tap under the vdd rail
    rect nwell 5.9 3.3 [expr {$w - 0.5}] [expr {$h - 0.3}]
    rect nsd 6.2 5.4 [expr {$w - 0.8}] 5.9
    rect nsc 6.4 5.565 [expr {$w - 1.0}] 5.735
    rect locali 6.3 5.48 [expr {$w - 0.9}] 5.82
    rect mcon 6.4 5.565 15.0 5.735
    rect metal1 5.3 5.41 15.1 5.89

    # vdd floor under the channel, split around the in stubs
    rect metal1 5.3 3.47 5.7 [expr {$h - 0.3}]
    rect metal1 0.7 3.47 5.7 [expr {$h - 0.3}]
    rect metal1 0.7 1.1 5.7 2.55

    # vertical lines: vss and vdd either side of the channel, then vdd, vbp, out, vcp, dump
    rect metal2 0.1 0 0.5 $h
    via1 0.3 0.55
    rect metal2 5.3 0 5.7 $h
    via1 5.5 5.65
    via1 5.5 1.8
    rect metal2 13.2 0 13.6 $h
    rect metal2 12.4 0 12.8 $h
    via1 12.6 5.65
    rect metal2 14.78 0 15.38 $h
    rect metal2 16.4 0 16.8 $h
    rect metal2 17.22 0 17.82 $h

    # horizontal lines: vbp and vcp on metal4 over a vdd shield on metal3
    rect metal3 0 0.5 $w [expr {$h - 0.5}]
    via2 5.5 8.7
    via2 12.6 12.1
    rect metal4 0 9.2 $w 9.8
    rect metal4 0 11.0 $w 11.6
    clear metal3 12.7 8.8 14.1 10.2
    via2 13.4 9.5
    via3 13.4 9.5
    rect metal3 13.15 9.25 13.65 9.75
    clear metal3 15.9 10.6 17.3 12.0
    via2 16.6 11.3
    via3 16.6 11.3
    rect metal3 16.35 11.05 16.85 11.55
}

proc draw_unit_wiring {} {
    # in: n1 and p1 gates, and the stub under the channel
    rect metal1 6.655 2.37 6.945 3.885
    rect metal1 0.14 2.85 6.945 3.17

    # on: n1 and p1 drains, n2 and p2 gates; li under off to the out switch's gate
    rect metal1 6.905 1.79 9.3 2.21
    rect metal1 9.07 1.79 9.3 4.51
    rect metal1 8.53 4.09 9.3 4.51
    rect metal1 9.07 2.66 10.145 2.89
    rect metal1 9.07 3.655 10.02 3.885
    rect locali 13.9 3.65 15.5 3.85
    rect metal1 15.245 3.5 15.555 3.845

    # off: n2 and p2 drains, dump switch's gate
    rect metal1 10.105 1.6 17.355 1.9
    rect metal1 14.03 4.09 14.63 4.51
    rect metal1 14.4 1.6 14.63 4.51
    rect metal1 17.125 1.6 17.355 3.845

    # sources to the rails
    rect metal1 6.465 0.5 6.695 2.21
    rect metal1 9.665 0.5 9.895 2.5
    rect metal1 6.24 4.09 6.47 5.6
    rect metal1 9.74 4.09 9.97 5.6
    rect metal1 6.64 5.6 6.87 6.35

    # vdd poly between the driver's gates and the source's gate, tied to the tap
    rect poly 6.0 4.9 14.6 5.2
    rect locali 11.415 4.885 11.585 5.5
    rect pc 11.415 4.965 11.585 5.135

    # vdd over the source's gate
    rect metal1 6.64 6.35 12.9 10.37

    # s and c
    rect metal1 15.13 7.0 16.32 7.4
    rect metal1 15.605 4.05 15.835 4.95
    rect metal1 16.765 4.05 16.995 4.95
    rect metal1 15.605 4.7 18.11 4.95
    rect metal1 17.88 4.7 18.11 6.4

    # taps to the grid lines
    via1 13.4 10.77
    via1 16.6 12.72
    via1 15.08 4.3
    via1 17.52 4.3

    pin vdd metal1 5.3 5.41 5.9 5.89
    pin vss metal1 0.6 0.31 1.2 0.79
    pin vbp metal2 13.2 12.6 13.6 13.2
    pin vcp metal2 16.4 12.9 16.8 13.2
    pin out metal2 14.78 12.6 15.38 13.2
    pin dump metal2 17.22 12.6 17.82 13.2
    pin in metal1 6.0 2.85 6.5 3.17
    pin on metal1 9.07 3.0 9.3 3.4 0
    pin off metal1 14.4 2.5 14.63 3.0 0
    pin s metal1 15.5 7.0 16.0 7.4 0
    pin c metal1 17.88 5.0 18.11 5.5 0
}

# every terminal of a dummy on its well's supply
proc draw_dummy_wiring {} {
    rect metal1 6.4 0.5 7.2 2.65
    rect metal1 9.6 0.5 10.4 2.95
    rect metal1 6.2 3.55 18.2 12.9
}

cellname create unit_cell
load unit_cell
place_devices
draw_frame
draw_unit_wiring
save unit_cell
gds write unit_cell

cellname create dummy_cell
load dummy_cell
place_devices
draw_frame
draw_dummy_wiring
save dummy_cell

foreach name [array names device_cell] {
    load $device_cell($name)
    save $device_cell($name)
}

# array: the sites inside one ring of dummies, with buses and line ends above and below
set ring_rows [expr {$rows + 2}]
set ring_cols [expr {$cols + 2}]
set bottom_y 12.0
set top_y [expr {$bottom_y + $ring_rows * $site_h}]
set array_w [expr {$ring_cols * $site_w}]
set lower_ramp_rows {1 2 4 5 7 8 10 11}
set upper_ramp_rows {13 14 16 17 19 20 22 23}
set trim_groups {t0 t1 t2 t3 t4}

cellname create unit_array
load unit_array

set dummy 0
for {set ring_row 0} {$ring_row < $ring_rows} {incr ring_row} {
    for {set ring_col 0} {$ring_col < $ring_cols} {incr ring_col} {
        set x [expr {$ring_col * $site_w}]
        set y [expr {$bottom_y + $ring_row * $site_h}]
        set row [expr {$ring_row - 1}]
        set col [expr {$ring_col - 1}]
        box values 0 0 0 0
        if {$row >= 0 && $row < $rows && $col >= 0 && $col < $cols} {
            getcell unit_cell child 0 0 parent [um $x] [um $y]
            identify site_${row}_${col}
        } else {
            getcell dummy_cell child 0 0 parent [um $x] [um $y]
            identify dummy_$dummy
            incr dummy
        }
    }
}

# out and dump buses at both edges, joined by every column's lines
foreach {edge_y direction} [list $bottom_y -1 $top_y 1] {
    set out_y [expr {$edge_y + $direction * 1.2}]
    set dump_y [expr {$edge_y + $direction * 2.8}]
    rect metal3 0 [expr {$out_y - 0.4}] $array_w [expr {$out_y + 0.4}]
    rect metal3 0 [expr {$dump_y - 0.4}] $array_w [expr {$dump_y + 0.4}]
    for {set ring_col 0} {$ring_col < $ring_cols} {incr ring_col} {
        set x [expr {$ring_col * $site_w}]
        set out_end [expr {$out_y + $direction * 0.4}]
        rect metal2 [expr {$x + 14.78}] [expr {min($edge_y, $out_end)}] [expr {$x + 15.38}] [expr {max($edge_y, $out_end)}]
        via2 [expr {$x + 15.08}] $out_y
        set dump_end [expr {$dump_y + $direction * 0.4}]
        rect metal2 [expr {$x + 17.22}] [expr {min($edge_y, $dump_end)}] [expr {$x + 17.82}] [expr {max($edge_y, $dump_end)}]
        via2 [expr {$x + 17.52}] $dump_y
    }
}

# unit_on and trim lines in each column's channel, ramp units to the nearer edge and trim to the bottom
set line_bottom [expr {$bottom_y - 10.0}]
set line_top [expr {$top_y + 5.0}]
set map_file [open site_map.txt w]
for {set col 0} {$col < $cols} {incr col} {
    set column_groups {}
    for {set row 0} {$row < $rows} {incr row} {
        set tag [site_at $row $col]
        if {[string match t* $tag] && [lsearch $column_groups $tag] < 0} {
            lappend column_groups $tag
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        set tag [site_at $row $col]
        set x [expr {($col + 1) * $site_w}]
        set y [expr {$bottom_y + ($row + 1) * $site_h + $stub_y}]
        if {$tag eq "f"} {
            via1 [expr {$x + 5.5}] $y
            puts $map_file "site_${row}_${col} vdd"
            continue
        }
        if {$tag eq "s"} {
            via1 [expr {$x + 0.3}] $y
            puts $map_file "site_${row}_${col} vss"
            continue
        }
        if {[string match t* $tag]} {
            set track [expr {$ramp_tracks + [lsearch $column_groups $tag]}]
            set net trim[string range $tag 1 end]
            set end $line_bottom
        } elseif {$row < $rows / 2} {
            set track [lsearch $lower_ramp_rows $row]
            set net unit_on$tag
            set end $line_bottom
        } else {
            set track [lsearch $upper_ramp_rows $row]
            set net unit_on$tag
            set end $line_top
        }
        set track_x [expr {$x + $track_x0 + $track * $track_pitch}]
        via1 $track_x $y
        rect metal2 [expr {$track_x - 0.08}] [expr {min($y, $end)}] [expr {$track_x + 0.08}] [expr {max($y, $end)}]
        puts $map_file "site_${row}_${col} $net"
        if {[string match unit_on* $net]} {
            set label_y [expr {$end < $y ? $end : $end - 0.6}]
            pin $net metal2 [expr {$track_x - 0.08}] $label_y [expr {$track_x + 0.08}] [expr {$label_y + 0.6}]
        } else {
            lappend trim_ends($net) $track_x
        }
    }
}
close $map_file

# trim collectors below the out and dump buses
foreach group $trim_groups {
    set net trim[string range $group 1 end]
    set collector_y [expr {$bottom_y - 4.4 - [string range $group 1 end] * 1.0}]
    set xs [lsort -real $trim_ends($net)]
    set x1 [expr {[lindex $xs 0] - 0.6}]
    rect metal3 $x1 [expr {$collector_y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$collector_y + 0.25}]
    foreach track_x [lsort -unique -real $xs] {
        via2 $track_x $collector_y
    }
    pin $net metal3 $x1 [expr {$collector_y - 0.25}] [expr {$x1 + 0.3}] [expr {$collector_y + 0.25}]
}

# supply and bias ports at the left edge
set row0_y [expr {$bottom_y + $site_h}]
pin vdd metal3 0 [expr {$row0_y + 8.4}] 1.0 [expr {$row0_y + 8.8}]
pin vss metal1 0.6 [expr {$bottom_y + 0.31}] 1.2 [expr {$bottom_y + 0.79}]
pin vbp metal4 0 [expr {$row0_y + 9.2}] 1.0 [expr {$row0_y + 9.8}]
pin vcp metal4 0 [expr {$row0_y + 11.0}] 1.0 [expr {$row0_y + 11.6}]
pin out metal3 0 [expr {$bottom_y - 1.6}] 1.0 [expr {$bottom_y - 0.8}]
pin dump metal3 0 [expr {$bottom_y - 3.2}] 1.0 [expr {$bottom_y - 2.4}]

save unit_array
gds write unit_array
quit -noprompt

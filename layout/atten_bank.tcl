drc off
crashbackups stop

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# UNIT CELLS
load atten_bank_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 18.2 l 18.2 doports 0}]

foreach width {1 8 10} {
    load atten_bank_nmos$width
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $width l 0.13 topc 0 botc 1 doports 0]]
}

load atten_bank
set pitch 20.0

# UNIT MAP
# Interior of the array, top row first: B is the base group, 1 to 4 the 15, 20, 25 and 30 V
# groups, D a spare dummy. Each group is point-symmetric about the centre but for one unit.
set plan {
    D1B4321DDB4321B
    234B123B4B123B4
    2B1B4321BB4321B
    334B1B234B12B34
    1B4321B4B321B42
    24B123B4B1234BD
    43B21B432B1B433
    B1234BB1234B1B2
    4B321B4B321B432
    B1234BB41234B1D
}
set columns 17
set rows 12

proc kind {i j} {
    global plan columns rows
    if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} { return D }
    return [string index [lindex $plan [expr {$rows - 2 - $j}]] [expr {$i - 1}]]
}

proc top_net {i j} {
    expr {[kind $i $j] eq "D" ? "vss" : "att"}
}

# Metal4 track offset and Metal3 bus of each group
set track_offset {B -6 D -6 1 -3 2 0 3 3 4 6}
set bus_y {B -30 D -30 1 -26 2 -22 3 -18 4 -14}

# UNITS
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        box values 0 0 0 0
        getcell atten_bank_unit child 0 0 parent ${x}um ${y}um
        identify unit_${i}_$j
        select clear
        set tx [expr {$x + [dict get $track_offset [kind $i $j]]}]
        rect via4 [expr {$tx - 0.35}] [expr {$y - 1.5}] [expr {$tx + 0.35}] [expr {$y + 1.5}]
    }
}

# TOP PLATES
# Neighbours on the same net are strapped on TopMetal1 across the gap: the att mesh inside,
# and the dummies' vss ring around it.
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$i + 1 < $columns && [top_net $i $j] eq [top_net [expr {$i + 1}] $j]} {
            rect m6 [expr {$x + 8}] [expr {$y - 2}] [expr {$x + 12}] [expr {$y + 2}]
        }
        if {$j + 1 < $rows && [top_net $i $j] eq [top_net $i [expr {$j + 1}]]} {
            rect m6 [expr {$x - 2}] [expr {$y + 8}] [expr {$x + 2}] [expr {$y + 12}]
        }
    }
}

# DUMMY TIES
# Each ring dummy has its top plate tied to its own bottom plate by an outward tab.
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$i > 0 && $j > 0 && $i < $columns - 1 && $j < $rows - 1} { continue }
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$j == 0 || $j == $rows - 1} {
            set s [expr {$j == 0 ? -1 : 1}]
            rect m5 [expr {$x - 1.7}] [expr {$y + $s * 9.0}] [expr {$x + 1.7}] [expr {$y + $s * 13.2}]
            rect m6 [expr {$x - 1.5}] [expr {$y + $s * 8.0}] [expr {$x + 1.5}] [expr {$y + $s * 13.0}]
            rect via5 [expr {$x - 0.8}] [expr {$y + $s * 11.0}] [expr {$x + 0.8}] [expr {$y + $s * 12.6}]
        } else {
            set s [expr {$i == 0 ? -1 : 1}]
            rect m5 [expr {$x + $s * 9.0}] [expr {$y - 1.7}] [expr {$x + $s * 13.2}] [expr {$y + 1.7}]
            rect m6 [expr {$x + $s * 8.0}] [expr {$y - 1.5}] [expr {$x + $s * 13.0}] [expr {$y + 1.5}]
            rect via5 [expr {$x + $s * 11.0}] [expr {$y - 0.8}] [expr {$x + $s * 12.6}] [expr {$y + 0.8}]
        }
    }
}

# BOTTOM-PLATE TRACKS AND BUSES
set top_y [expr {($rows - 1) * $pitch + 2}]
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$i * $pitch}]
    set groups [expr {$i == 0 || $i == $columns - 1 ? "B" : "B 1 2 3 4"}]
    foreach group $groups {
        set tx [expr {$x + [dict get $track_offset $group]}]
        set by [dict get $bus_y $group]
        set end [expr {$group eq "B" ? $top_y : $top_y - $pitch}]
        rect m4 [expr {$tx - 0.5}] [expr {$by - 1}] [expr {$tx + 0.5}] $end
        rect via3 [expr {$tx - 0.35}] [expr {$by - 0.7}] [expr {$tx + 0.35}] [expr {$by + 0.7}]
    }
}
set right [expr {($columns - 1) * $pitch}]
foreach group {B 1 2 3 4} {
    set by [dict get $bus_y $group]
    set left [expr {$group eq "B" ? -8 : $pitch - 8}]
    set end [expr {$group eq "B" ? $right - 4 : $right - $pitch + 8}]
    rect m3 $left [expr {$by - 1}] $end [expr {$by + 1}]
}

# SWITCHES
# Gate contact below, source to the left, drain to the right. Sources and drains rise on Metal2
# to the buses, except the att reset's drain, which meets the att via stack.
set switch_y -47.0
set tie_y -36.8
set switches {
    40  8  1 sel15
    60  1  1 att_rst
    100 8  2 sel20
    120 1  2 att_rst
    160 10 A att_rst
    200 8  3 sel25
    220 1  3 att_rst
    260 8  4 sel30
    280 1  4 att_rst
}
foreach {x width drain gate} $switches {
    box values 0 0 0 0
    getcell atten_bank_nmos$width child 0 0 parent ${x}um ${switch_y}um
    identify switch_$x
    select clear
    set centre [expr {$switch_y + 0.095}]
    set half [expr {$width / 2.0}]

    rect m2 [expr {$x - 1.7}] [expr {$centre - $half + 0.2}] [expr {$x - 0.155}] [expr {$centre + $half - 0.2}]
    rect m2 [expr {$x - 1.7}] $centre [expr {$x - 0.7}] [expr {[dict get $bus_y B] + 0.85}]
    rect via2 [expr {$x - 1.55}] [expr {[dict get $bus_y B] - 0.7}] [expr {$x - 0.85}] [expr {[dict get $bus_y B] + 0.7}]
    rect via1 [expr {$x - 1.35}] [expr {$tie_y - 0.3}] [expr {$x - 1.05}] [expr {$tie_y + 0.3}]

    rect m2 [expr {$x + 0.155}] [expr {$centre - $half + 0.2}] [expr {$x + 1.7}] [expr {$centre + $half - 0.2}]
    if {$drain eq "A"} {
        rect m2 [expr {$x + 0.7}] $centre [expr {$x + 1.7}] -38.5
    } else {
        set by [dict get $bus_y $drain]
        rect m2 [expr {$x + 0.7}] $centre [expr {$x + 1.7}] [expr {$by + 0.85}]
        rect via2 [expr {$x + 0.85}] [expr {$by - 0.7}] [expr {$x + 1.55}] [expr {$by + 0.7}]
    }

    set pad [expr {$centre - $half}]
    rect m2 [expr {$x - 0.1}] [expr {$pad - 1.0}] [expr {$x + 0.1}] [expr {$pad - 0.3}]
    rect m2 [expr {$x - 0.2}] -64 [expr {$x + 0.2}] [expr {$pad - 0.9}]
    if {$gate eq "att_rst"} {
        rect via2 [expr {$x - 0.15}] -58.3 [expr {$x + 0.15}] -57.7
    } else {
        pin $gate m2 [expr {$x - 0.2}] -64 [expr {$x + 0.2}] -63
    }
}
rect m3 59 -58.5 281 -57.5
pin att_rst m3 59 -58.5 62 -57.5

# SUBSTRATE TIES
rect ptap 30 [expr {$tie_y - 0.6}] 290 [expr {$tie_y + 0.6}]
rect ptapc 30.2 [expr {$tie_y - 0.3}] 289.8 [expr {$tie_y + 0.3}]
rect m1 30 [expr {$tie_y - 0.6}] 290 [expr {$tie_y + 0.6}]
pin vss m3 -8 -31 -4 -29

# N-WELL TIE
# vdd has no device in the bank, so its label sits on this tie. Placed beside the att reset
# switch, it also collects some of the electrons that the drain injects when att dips below ground.
rect nwell 166 -52 172 -42
rect ntap 167 -51 171 -43
rect ntapc 167.3 -50.7 170.7 -43.3
pin vdd m1 167 -51 171 -43

# ATT
# One TopMetal2 strap from the bottom-centre unit over the dummy row to a via stack on the
# att reset switch, so the top-plate mesh is the only other wiring on att.
set ax [expr {8 * $pitch + 3}]
rect via6 [expr {$ax - 2}] 17 [expr {$ax + 2}] 21
rect m7 [expr {$ax - 2}] -41 [expr {$ax + 2}] 21
rect m6 [expr {$ax - 2.5}] -41.5 [expr {$ax + 2.5}] -36.5
rect via6 [expr {$ax - 2}] -41 [expr {$ax + 2}] -37
foreach layer {via5 via4 via3 via2} {
    rect $layer [expr {$ax - 1}] -40 [expr {$ax + 1}] -38
}
foreach layer {m5 m4 m3 m2} {
    rect $layer [expr {$ax - 1.5}] -40.5 [expr {$ax + 1.5}] -37.5
}
pin att m7 [expr {$ax - 2}] -35 [expr {$ax + 2}] -33

# OUTPUT
select top cell
gds write build/layout/atten_bank.gds
quit -noprompt

# KIT CELLS
# Read-only, so their GDS is copied unchanged into the output.
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds readonly true
gds read $stdcells
load comparator
box values 0 0 0 0

# HELPERS
# Each x is multiplied by side to draw the left (-1) or right (+1) half.
set side 1

proc sx {x} { return [expr {$::side * $x}] }

proc rect {layer x1 y1 x2 y2} {
    set x1 [sx $x1]
    set x2 [sx $x2]
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal lo up to metal hi (metal6 is TopMetal1). Pads inside a stack are
# 0.4 um square to meet the minimum metal area.
proc via {lo hi x y} {
    for {set level $lo} {$level <= $hi} {incr level} {
        switch $level {
            5 { square metal5 $x $y [expr {$hi > 5 ? 0.9 : 0.36}] }
            6 { square metal6 $x $y 1.64 }
            default { square metal$level $x $y [expr {$level > $lo && $level < $hi ? 0.4 : 0.36}] }
        }
    }
    for {set level $lo} {$level < $hi} {incr level} {
        square via$level $x $y [expr {$level == 5 ? 0.62 : 0.26}]
    }
}

# Via1 onto a standard-cell pin. Added metal1 there would break the cell's own spacing.
proc pinvia {x y} {
    square via1 $x $y 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
}

proc tie {type contact x1 x2 y} {
    rect $type $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect metal1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One cell for each device size, drawn by the kit's generator.
proc device {kind params x y {flip 0}} {
    set params [dict merge {viasrc 0 viadrn 0 viagate 0 doports 0} $params]
    set name ${kind}_[join [dict values $params] _]
    set name [string map {. p} $name]
    if {[cellname list exists $name] == 0} {
        set params [dict merge [sg13g2::${kind}_defaults] $params]
        catch {set params [sg13g2::${kind}_check $params]}
        cellname create $name
        pushstack $name
        sg13g2::${kind}_draw $params
        popstack
    }
    set orient [expr {($::side < 0) ^ $flip ? "0" : "h"}]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [sx $x]um ${y}um
}

# ROWS
set y_caps 5.0
set y_pair 11.5
set y_nlatch 15.4
set y_plat 19.6
set y_vdd 22.35
set y_cellvdd 23.0
set y_cellvss [expr {$y_cellvdd + 3.78}]

# HALVES
# The left half carries inp, dim and outp, and the right half is its mirror image.
foreach side {-1 1} {
    # Integration and kickback capacitors
    device cap_cmim {w 4.5 l 4.5} 4.0 $y_caps
    device cap_cmim {w 2.49 l 2.49} 9.5 $y_caps

    # DI capacitor plates
    # Via4 must stay 0.81 um clear of the MIM (MIM.i), so both plates are led out before they drop.
    rect metal6 3.18 $y_caps 4.82 [expr {$y_caps + 4.4}]
    via 3 6 4.0 [expr {$y_caps + 3.65}]
    rect metal5 3.55 1.2 4.45 2.2
    via 1 5 4.0 1.65
    vwire metal1 4.0 0.3 1.65

    # Kickback capacitor plates
    rect metal6 8.68 $y_caps 10.32 [expr {$y_caps + 3.4}]
    via 2 6 9.5 [expr {$y_caps + 2.6}]
    vwire metal2 9.5 [expr {$y_caps + 2.6}] [expr {$side < 0 ? 8.6 : 9.2}]
    rect metal5 9.05 2.2 9.95 3.2
    via 2 5 9.5 2.65

    # Input quad ABBA with end dummies (outer halves inp, inner halves inn)
    foreach x {5.775 1.925 9.625} {
        device sg13_lv_nmos {w 3 l 2.67} $x $y_pair
    }
    vwire metal1 5.775 [expr {$y_pair - 1.7}] 8.6
    via 1 2 5.775 8.6
    vwire metal1 1.925 [expr {$y_pair - 1.7}] 9.2
    via 1 2 1.925 9.2
    rect metal1 11.28 12.8 7.97 13.3
    rect metal1 10.0 13.3 9.25 14.0
    via 1 2 7.3 [expr {$side < 0 ? 12.2 : 10.8}]
    via 1 2 3.45 [expr {$side < 0 ? 10.8 : 12.2}]
    foreach x {4.25 0.4} { via 1 2 $x 11.5 }

    # Latch, NMOS side
    # With one gate contact the generator re-centres a device, which moves that contact
    # by 0.095 um. The gate vias below sit on the moved contacts.
    device sg13_lv_nmos {w 0.6 l 1 botc 0} 3.2 $y_nlatch
    device sg13_lv_nmos {w 1 l 0.5 botc 0} 1.1 $y_nlatch
    vwire metal1 2.51 14.0 [expr {$y_nlatch - 0.2}] 0.26
    vwire metal1 0.66 14.0 [expr {$y_nlatch - 0.4}] 0.26
    via 1 2 3.89 [expr {$y_nlatch - 0.1}]
    via 1 2 1.54 [expr {$y_nlatch - 0.1}]
    hwire metal2 [expr {$y_nlatch - 0.1}] 3.89 1.54
    via 1 2 3.2 16.0
    hwire metal2 16.0 4.0 3.2
    vwire metal1 1.1 16.15 18.38

    # Latch, PMOS side
    device sg13_lv_pmos {w 0.5 l 0.13 topc 0} 6.2 $y_plat
    device sg13_lv_pmos {w 4 l 1 topc 0} 3.8 $y_plat 1
    device sg13_lv_pmos {w 2 l 0.5 topc 0} 1.1 $y_plat
    via 1 3 4.0 17.3
    via 1 2 6.455 [expr {$y_plat + 0.15}]
    hwire metal2 [expr {$y_plat + 0.15}] 6.455 4.0
    via 1 2 3.11 $y_plat
    via 1 2 0.66 $y_plat
    hwire metal2 $y_plat 3.11 0.66
    via 1 2 1.54 [expr {$y_plat - 0.6}]
    hwire metal2 [expr {$y_plat - 0.6}] 2.89 1.54
    vwire metal1 4.49 [expr {$y_plat + 1.8}] $y_vdd 0.26
    vwire metal1 5.945 [expr {$y_plat + 0.1}] $y_vdd 0.26
    via 1 2 6.2 19.0
    hwire metal2 19.0 7.5 6.2

    # DI node and latch output verticals
    vwire metal3 4.0 [expr {$y_caps + 3.65}] [expr {$y_plat + 0.15}]
    via 2 3 4.0 [expr {$y_plat + 0.15}]
    via 2 3 4.0 16.0
    via 2 3 4.0 12.2
    vwire metal3 2.89 $y_nlatch [expr {$y_cellvss - 1.685}]
    foreach y [list [expr {$y_nlatch - 0.1}] [expr {$y_plat - 0.6}]] { via 2 3 2.89 $y }

    # Strobe to the precharge gate
    vwire metal3 7.5 2.65 19.0
    via 2 3 7.5 2.65
    via 2 3 7.5 19.0

    # Buffer and set nand, flipped so that VDD faces the PMOS row
    box values 0 0 0 0
    if {$side < 0} {
        getcell sg13g2_inv_1 v child 0 0 parent -3.36um ${y_cellvss}um
        getcell sg13g2_nand2_1 v child 0 0 parent -5.28um ${y_cellvss}um
    } else {
        getcell sg13g2_inv_1 180 child 0 0 parent 3.36um ${y_cellvss}um
        getcell sg13g2_nand2_1 180 child 0 0 parent 5.28um ${y_cellvss}um
    }
    set pins [expr {$y_cellvss - 1.685}]
    set track [expr {$y_cellvss - 2.95}]
    pinvia 2.89 $pins
    via 2 3 2.89 $pins
    pinvia 2.39 $track
    pinvia 3.845 $pins
    vwire metal2 3.845 $track $pins 0.26
    hwire metal2 $track 3.845 2.39 0.26

    # Vss spine
    vwire metal2 12.0 0.3 $y_cellvss
    foreach y [list 0.3 14.0 $y_cellvss] { via 1 2 12.0 $y }
}
set side 1

# CENTRE
device sg13_lv_nmos {w 0.15 l 1} 0 3.6
rect metal1 -1.2 3.52 -0.59 3.68
rect metal1 -1.55 3.4 -1.15 3.8
via 1 2 -1.35 3.6
hwire metal2 3.6 -1.35 0
via 2 3 0 3.6
vwire metal3 0 3.6 11.5
via 2 3 0 11.5
rect metal1 0.59 3.52 1.3 3.68
vwire metal1 1.15 0.3 3.6
vwire metal1 0 2.65 3.3
via 1 2 0 2.65

# Pair drains, tail and inputs
# The DI lines swap rows at the centre, so each has the same neighbours along its length.
hwire metal2 12.2 -7.3 -1.0
hwire metal2 10.8 1.0 7.3
via 2 3 -1.3 12.2
hwire metal3 12.2 -1.3 1.0
vwire metal3 1.0 12.2 10.8
via 2 3 1.0 10.8
hwire metal2 10.8 -7.3 -1.0
hwire metal2 12.2 1.0 7.3
via 2 4 -1.3 10.8
hwire metal4 10.8 -1.3 1.7
vwire metal4 1.7 10.8 12.2
via 2 4 1.7 12.2
hwire metal2 11.5 -4.25 4.25
hwire metal2 8.6 -9.5 5.775
hwire metal2 9.2 -1.925 9.5

# Cross-coupled latch gates
hwire metal2 16.9 -2.89 1.1
hwire metal2 17.5 2.89 -1.1
via 1 2 1.1 16.9
via 1 2 -1.1 17.5
via 2 3 -2.89 16.9
via 2 3 2.89 17.5

# Strobe line under the capacitors
hwire metal2 2.65 -9.5 9.5

# Taps and rails
tie psd psc -12.2 12.2 0.3
tie psd psc -12.2 12.2 14.0
rect nwell -7.3 16.9 7.3 $y_cellvdd
tie nsd nsc -7.0 7.0 $y_vdd
rect metal1 -7.0 $y_vdd 7.0 $y_cellvdd
rect metal1 -12.2 [expr {$y_cellvss - 0.22}] 12.2 [expr {$y_cellvss + 0.22}]

# SR latch with the xor in the middle
box values 0 0 0 0
getcell sg13g2_xor2_1 v child 0 0 parent -1.92um ${y_cellvss}um
set pins [expr {$y_cellvss - 1.69}]
set track [expr {$y_cellvss - 2.95}]
pinvia -1.41 $pins
pinvia 0.29 $pins
vwire metal2 -1.41 $track $pins 0.26
vwire metal2 0.29 $track $pins 0.26
hwire metal2 $track -1.41 -2.39 0.26
hwire metal2 $track 0.29 2.39 0.26
set decline [expr {$y_cellvss - 0.84}]
set decbline [expr {$y_cellvss - 3.6}]
pinvia -3.81 $decline
hwire metal2 $decline -3.81 4.805 0.26
pinvia 4.805 [expr {$y_cellvss - 1.685}]
vwire metal2 4.805 [expr {$y_cellvss - 1.685}] $decline 0.26
pinvia 4.32 [expr {$y_cellvss - 3.0}]
vwire metal2 4.32 $decbline [expr {$y_cellvss - 3.0}] 0.26
hwire metal2 $decbline 4.32 -4.805 0.26
pinvia -4.805 [expr {$y_cellvss - 1.685}]
vwire metal2 -4.805 $decbline [expr {$y_cellvss - 1.685}] 0.26
pinvia 1.66 [expr {$y_cellvss - 2.35}]

# PORTS AND PROBES
pin inp metal2 -9.0 8.45 -8.4 8.75
pin inn metal2 8.4 9.05 9.0 9.35
pin strobe metal2 -0.3 2.5 0.3 2.8
pin vss metal1 -11.0 0.12 -10.4 0.48
pin vdd metal1 -0.3 22.17 0.3 22.53
pin dec metal2 -0.3 [expr {$decline - 0.13}] 0.3 [expr {$decline + 0.13}]
pin valid metal2 1.2 [expr {$y_cellvss - 2.48}] 1.79 [expr {$y_cellvss - 2.22}]
pin dim metal2 -6.6 12.05 -6.0 12.35
pin dip metal2 6.0 12.05 6.6 12.35

select top cell
gds write build/layout/comparator.gds
quit -noprompt

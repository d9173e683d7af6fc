# bq_core layout

set netlist build/netlist/bq_core.spice
set gds build/gds/bq_core.gds
set grid 0.005

# Read the schematic's devices and ports
puts "bq_core: reading $netlist"
set handle [open $netlist]
set text [string map [list "\n+" " "] [read $handle]]
close $handle
set ports {}
array set device {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {
        set ports [lrange $words 2 end]
    } elseif {[regexp {^X(M\S+)} [lindex $words 0] -> name]} {
        regexp { W=(\S+)} $line -> w
        regexp { L=(\S+)} $line -> l
        set model [string map {sky130_fd_pr__ ""} [lindex $words 5]]
        set device($name) [list $model $w $l [lindex $words 1] [lindex $words 2] [lindex $words 3]]
    } elseif {[regexp {^X(R\S+)} [lindex $words 0] -> name]} {
        regexp { L=(\S+)} $line -> l
        set device($name) [list res 0.35 $l [lindex $words 1] [lindex $words 3] [lindex $words 2]]
    }
}
puts "bq_core: [array size device] devices, [llength $ports] ports"

# Snap to the 5 nm grid
proc ongrid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

# Paint a rectangle in um, unless this is the dry pass
set dry 0
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# Draw a via1 with the 0.085 um end enclosure along m1 (h or v) and along m2 (always v)
proc via1 {x y m1dir} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1dir eq "h"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Draw a via2, end enclosure along m2
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# Make device cells with the kit's generators, one per size
array set cellcache {}
proc devcell {model w l yguard} {
    set key "$model $w $l $yguard"
    if {![info exists ::cellcache($key)]} {
        if {$model eq "res"} {
            # The ring's metal goes on the sides, which are turned to the top and bottom
            set ::cellcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                w 0.35 l [res_leg $l] nx $::res_legs snake 1 guard 1 viagl 50 viagr 50]
        } else {
            set ::cellcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                w $w l $l nf 1 m 1 guard 1 set_y_to_guard $yguard viagt 50]
        }
    }
    return $::cellcache($key)
}

# Diffusion edge to poly contact centre, as the generators draw it
proc gate_offset {model} {
    return [expr {[string match pfet* $model] ? 0.32 : 0.275}]
}

# Measure a device between its poly contact edges
proc core_height {model w} {
    return [expr {$w + 2 * ([gate_offset $model] + 0.165)}]
}

# Add a dummy with every terminal on the rail, so that LVS drops it
proc dummy {model w l} {
    set rail [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
    set name "DUMMY[incr ::dummies]"
    set ::device($name) [list $model $w $l $rail $rail $rail]
    return $name
}
set dummies 0

# Placement, bottom band first.  A band holds rows side by side and carries their tracks over
# the devices. A row is one device type with abutted guard rings and a rail on the ring tops.
set bands {}

# Input pairs: stage 1 and its replica interleave on one centroid, stage 2 takes the ends and
# the centre. A1/B2 and A2/B1 of every quad are mirrored about the array centre.
lappend bands [list [list VSS [list [dummy nfet_01v8_lvt 1.25 20] \
    MI2A1 MI1A1 MIRA1 MI1A2 MIRA2 MI2A2 MI2B1 MIRB1 MI1B1 MIRB2 MI1B2 MI2B2 \
    [dummy nfet_01v8_lvt 1.25 20]]]]

# Tails mirrored about the reference diode, stage 2 outermost, replica innermost. The array
# is centred under the pairs.
lappend bands [list [list VSS [list MB4A MB6 [dummy nfet_01v8 2.5 20] \
    MT2A MT1A MTRA MB0A MB0B MTRB MT1B MT2B \
    [dummy nfet_01v8 2.5 20] MB4B MB1 MB3]]]

# Mirror loads: stage 1 and replica interleaved on one centroid, stage 2's A and B halves
# mirrored about their centre with each output copy beside its diode. The load cascodes and
# crossbars follow the same pattern.
lappend bands [list \
    [list VDD [list [dummy pfet_01v8_lvt 1 12] \
        ML1A MLRA MLRB ML1B [dummy pfet_01v8_lvt 1 12] \
        [dummy pfet_01v8_lvt 0.5 6] MLKA MLHP ML2A ML2B MLLP MLKB [dummy pfet_01v8_lvt 0.5 6] \
        MB2 MB5]] \
    [list VDD {MCKA MCHP MC2A MC1A MCRA MCRB MC1B MC2B MCLP MCKB
        MYR1 MY11 MY13 MYR3 MYR4 MY14 MY12 MYR2}]]

# Pair cascodes, drain crossbars, sinks and their degeneration resistors; the switches'
# NMOS and PMOS halves side by side so that they share tracks
lappend bands [list \
    [list VSS {MN2A MN1P MNRP MNRN MN1N MN2B
        MXR1 MX11 MX13 MXR3 MXR4 MX14 MX12 MXR2
        MGKA MGHP MGLP MGKB MKKA MKHP MKLP MKKB}] \
    [list VSS {RKKA RKHP RKLP RKKB}] \
    [list VSS {MV1N MU1N MW1N MZ1N MO1N MH1N MVRN MURN MWRN MZRN MORN MHRN MENN MOFF
        MRSN MRTN MRVN}] \
    [list VDD {MV1P MU1P MW1P MZ1P MO1P MH1P MVRP MURP MWRP MZRP MORP MHRP MENP
        MRSP MRTP MRVP}]]

# Check that every schematic device is placed once
set placed {}
foreach row [concat {*}$bands] {
    foreach name [lindex $row 1] {
        if {![info exists device($name)]} {error "bq_core: $name is not in the schematic"}
        lappend placed $name
    }
}
if {[llength $placed] != [llength [lsort -unique $placed]] || [llength $placed] != [array size device]} {
    error "bq_core: [llength $placed] placed, [array size device] devices"
}

# Fold each resistor into 20 legs of l/20, both end caps on one side and turned to face left
set res_legs 20
proc res_leg {l} {
    return [expr {double($l) / $::res_legs}]
}
proc res_geometry {l} {
    set leg [res_leg $l]
    set halfy [expr {($::res_legs - 1) * 0.83 / 2.0}]
    return [list [expr {$leg + 1.13}] [expr {2 * ($halfy + 0.74)}] \
        [expr {-$leg / 2.0 + 1.08}] $halfy]
}

# Find a row's ring height and a device's ring pitch
proc row_height {names} {
    set height 0.0
    foreach name $names {
        lassign $::device($name) model w l
        set h [expr {$model eq "res" ? [lindex [res_geometry $l] 1] : [core_height $model $w] + 0.69}]
        if {$h > $height} {set height $h}
    }
    return $height
}

proc device_width {name} {
    lassign $::device($name) model w l
    return [expr {$model eq "res" ? [lindex [res_geometry $l] 0] + 0.7 : $l + 1.43}]
}

set column_pitch 0.5
set track_pitch 0.64
set row_gap 2.0

# Place one band's rows and return each terminal's column as {net x y}
proc place_band {band bandbase} {
    set columns {}
    set x 0.0
    foreach row $band {
        lassign $row rail names
        set height [row_height $names]
        set ycentre [expr {$bandbase + $height / 2.0}]
        set top [expr {$bandbase + $height}]
        set rowleft $x

        foreach name $names {
            lassign $::device($name) model w l d g s
            if {$model eq "res"} {
                lassign [res_geometry $l] width rheight pinx piny
                set xc [expr {$x + $width / 2.0}]
                if {!$::dry} {
                    set cell [devcell res $w $l 0]
                    box values 0 0 0 0
                    getcell $cell 90 child 0 0 parent [ongrid $xc]um [ongrid $ycentre]um
                }

                # Add the contacts that the generator leaves off the end caps.  The lower cap's
                # column steps inward so that it passes the upper cap.
                foreach dy [list $piny [expr {-$piny}]] net [list $d $s] step {0 1.0} {
                    set px [expr {$xc + $pinx}]
                    set py [expr {$ycentre + $dy}]
                    rect mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
                    set cx [expr {$px + $step}]
                    rect m1 [expr {$px - 0.13}] [expr {$py - 0.18}] [expr {$cx + 0.18}] [expr {$py + 0.18}]
                    via1 $cx $py h
                    lappend columns [list $net $cx $py]
                }
            } else {
                set width [expr {$l + 1.43}]
                set xc [expr {$x + $width / 2.0}]
                if {!$::dry} {
                    set yguard [expr {($height - [core_height $model $w]) / 2.0}]
                    set cell [devcell $model $w $l [ongrid $yguard]]
                    box values 0 0 0 0
                    getcell $cell child 0 0 parent [ongrid $xc]um [ongrid $ycentre]um
                }

                # Bring drain (left), source and gate up on via1; short devices need an m1 stub
                set strip [expr {$l / 2.0 + 0.145}]
                set offset [expr {$strip < $::column_pitch ? $::column_pitch : $strip}]
                foreach side {-1 1} net [list $d $s] {
                    set sx [expr {$xc + $side * $strip}]
                    set cx [expr {$xc + $side * $offset}]
                    if {$cx != $sx} {
                        rect m1 [expr {min($sx, $cx) - 0.115}] [expr {$ycentre - 0.18}] \
                            [expr {max($sx, $cx) + 0.13}] [expr {$ycentre + 0.18}]
                    }
                    via1 $cx $ycentre v
                    lappend columns [list $net $cx $ycentre]
                }
                set gy [expr {$ycentre + $w / 2.0 + [gate_offset $model]}]
                via1 $xc $gy h
                lappend columns [list $g $xc $gy]

                # Widen the lower poly contact's m1, which is under the minimum area on short gates
                set by [expr {$ycentre - $w / 2.0 - [gate_offset $model]}]
                rect m1 [expr {$xc - 0.18}] [expr {$by - 0.13}] [expr {$xc + 0.18}] [expr {$by + 0.13}]
            }
            set x [expr {$x + [device_width $name]}]
        }
        if {$model eq "res"} {set x [expr {$x - 0.7}]}

        # Rail along the ring tops, taken up to its track past the row's end
        rect m1 [expr {$rowleft - 0.115}] [expr {$top - 0.115}] [expr {$x + 0.68}] [expr {$top + 0.115}]
        via1 [expr {$x + 0.5}] $top h
        lappend columns [list $rail [expr {$x + 0.5}] $top]
        if {!$::dry} {
            puts "bq_core: row of [llength $names] devices from [format %.2f $rowleft] to [format %.2f $x] um"
        }
        set x [expr {$x + $::row_gap}]
    }
    return $columns
}

# Find a band's ring height
proc band_height {band} {
    set height 0.0
    foreach row $band {
        set h [row_height [lindex $row 1]]
        if {$h > $height} {set height $h}
    }
    return $height
}

# Give every net that spans bands an m4 trunk near the middle of its columns
set dry 1
array set bandsof {}
array set columnx {}
set bandindex 0
foreach band $bands {
    incr bandindex
    foreach column [place_band $band 0.0] {
        lassign $column net cx
        lappend columnx($net) $cx
        if {![info exists bandsof($net)] || [lsearch $bandsof($net) $bandindex] < 0} {
            lappend bandsof($net) $bandindex
        }
    }
}
set dry 0
array set trunk {}
set used {}
foreach net [lsort [array names bandsof]] {
    if {[llength $bandsof($net)] < 2} continue
    set xs [lsort -real $columnx($net)]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {1} {incr step} {
        set candidate [ongrid [expr {$target + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.1}]]
        set free 1
        foreach other $used {
            if {abs($other - $candidate) < 0.8} {set free 0; break}
        }
        if {$free} break
    }
    set trunk($net) $candidate
    lappend used $candidate
}

# Open the layout
load bq_core -silent
snap internal
box values 0 0 0 0

set bandbase 0.0
set bandindex 0
array set tracky {}
array set trackx {}
foreach band $bands {
    incr bandindex

    # Place the band
    set columns [place_band $band $bandbase]
    set bandheight [band_height $band]

    # Pack the tracks: nets whose spans do not overlap share one
    array unset pins
    foreach column $columns {
        lassign $column net cx
        lappend pins($net) $cx
    }
    set intervals {}
    foreach net [array names pins] {
        set xs $pins($net)
        if {[info exists trunk($net)]} {lappend xs $trunk($net)}
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.21}]
        set x2 [expr {max([lindex $xs end] + 0.21, $x1 + 0.8)}]
        lappend intervals [list $net $x1 $x2]
    }
    set ends {}
    set base [expr {$bandbase + 0.5}]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set slot -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.6 < $x1} {set slot $i; break}
        }
        if {$slot < 0} {
            set slot [llength $ends]
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        set ty [expr {$base + $slot * $track_pitch}]
        set tracky($bandindex,$net) $ty
        set trackx($bandindex,$net) $x1
        rect m3 $x1 [expr {$ty - 0.165}] $x2 [expr {$ty + 0.165}]
    }

    # Run each column up or down to its track
    foreach column $columns {
        lassign $column net cx cy
        set ty $tracky($bandindex,$net)
        rect m2 [expr {$cx - 0.13}] [expr {$cy - 0.18}] [expr {$cx + 0.13}] $ty
        via2 $cx $ty
    }
    puts "bq_core: band $bandindex, [llength $intervals] nets on [llength $ends] tracks"
    set bandtop [expr {max($bandbase + $bandheight, $base + ([llength $ends] - 1) * $track_pitch + 0.4)}]
    set bandbase [expr {$bandtop + 1.5}]
}

# Draw a via3, end enclosure along m3
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Draw the trunks
foreach net [array names trunk] {
    set tx $trunk($net)
    set ys {}
    foreach bandindex $bandsof($net) {
        via3 $tx $tracky($bandindex,$net)
        lappend ys $tracky($bandindex,$net)
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$tx - 0.165}] [expr {[lindex $ys 0] - 0.165}] [expr {$tx + 0.165}] [expr {[lindex $ys end] + 0.165}]
}

# Label the ports on their lowest tracks, in the schematic's order
set index 0
foreach net $ports {
    incr index
    set bandindex [lindex [lsort -integer $bandsof($net)] 0]
    set tx $trackx($bandindex,$net)
    set ty $tracky($bandindex,$net)
    box values [ongrid $tx]um [ongrid [expr {$ty - 0.165}]]um [ongrid [expr {$tx + 0.38}]]um [ongrid [expr {$ty + 0.165}]]um
    label $net c m3
    port make $index
}

# Check and write the GDS
select top cell
puts "bq_core: bounding box [box values] (internal units of $grid um)"
drc catchup
puts "bq_core: Magic DRC count [drc list count total]"
file mkdir [file dirname $gds]
gds write $gds
puts "bq_core: wrote $gds"
quit -noprompt

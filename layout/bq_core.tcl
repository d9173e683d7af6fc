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

# Land a gate's via on its poly contact, which has no metal of its own
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Draw a via2, end enclosure along m2
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# Make device cells with the kit's generators, one per size
array set cellcache {}
proc devcell {model w l yguard {options {}}} {
    set key "$model $w $l $yguard $options"
    if {![info exists ::cellcache($key)]} {
        if {$model eq "res"} {
            # The ring's metal goes on the sides, which are turned to the top and bottom
            set ::cellcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                w 0.35 l [res_leg $l] nx $::res_legs snake 1 guard 1 viagl 50 viagr 50]
        } else {
            # Leave the vias off the poly contacts, so that long gates carry no m1 and m2 strips
            set ::cellcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                w $w l $l nf 1 m 1 guard 1 set_y_to_guard $yguard viagt 50 viagate 0 {*}$options]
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

# Measure a turned device, which has one poly contact and a 0.13 um gate end on the other side.
# Its pitch is rounded up to 10 nm so that the ring sides of neighbours land on the same grid.
proc turned_height {model w} {
    return [expr {$w + [gate_offset $model] + 0.165 + 0.13}]
}

# Find how far the generator moves the diffusion of a turned device off the cell centre
proc turned_shift {model} {
    return [expr {([gate_offset $model] + 0.165 - 0.13) / 2.0}]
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
# Rows marked turned have their long channels upright, so that an array of L=20 devices
# stays about 40 um wide and its nets stay short. Stage 1 and the replica take the left of
# every band, directly over one another, and stage 2 and the bias take the right.
set bands {}

# Tails mirrored about the reference diode, stage 2 outermost, replica innermost; the bias
# devices and stage 2's sinks to the right
lappend bands [list \
    [list VSS [list [dummy nfet_01v8 2.5 20] \
        MT2A MT1A MTRA MB0A MB0B MTRB MT1B MT2B \
        [dummy nfet_01v8 2.5 20]] turned] \
    [list VSS {MB4A MB4B MB6 MB1 MB3}] \
    [list VSS {MGKA MGHP MGLP MGKB MKKA MKHP MKLP MKKB}]]

# Input pairs: stage 1 and its replica interleave on one centroid, stage 2 takes the ends and
# the centre. A1/B2 and A2/B1 of every quad are mirrored about the array centre. The sinks'
# degeneration resistors fill the rest of the band.
lappend bands [list [list VSS [list [dummy nfet_01v8_lvt 1.25 20] \
    MI2A1 MI1A1 MIRA1 MI1A2 MIRA2 MI2A2 MI2B1 MIRB1 MI1B1 MIRB2 MI1B2 MI2B2 \
    [dummy nfet_01v8_lvt 1.25 20]] turned] \
    [list VSS {RKKA RKHP RKLP RKKB}]]

# Pair cascodes and drain crossbars, then each stage's input and output switches with the
# NMOS and PMOS halves side by side, and stage 2's pair cascodes last
lappend bands [list \
    [list VSS {MN1P MNRP MNRN MN1N MXR1 MX11 MX13 MXR3 MXR4 MX14 MX12 MXR2}] \
    [list VSS {MV1N MU1N MW1N MZ1N MO1N MH1N}] \
    [list VDD {MV1P MU1P MW1P MZ1P MO1P MH1P}] \
    [list VSS {MVRN MURN MWRN MZRN MORN MHRN}] \
    [list VDD {MVRP MURP MWRP MZRP MORP MHRP}] \
    [list VSS {MENN MOFF MRSN MRTN MRVN}] \
    [list VDD {MENP MRSP MRTP MRVP}] \
    [list VSS {MN2A MN2B}]]

# Mirror loads: stage 1 and replica interleaved on one centroid, with their crossbars and
# cascodes beside them. Stage 2's A and B halves are mirrored about their centre with each
# output copy beside its diode and each load beside its cascode.
lappend bands [list \
    [list VDD [list [dummy pfet_01v8_lvt 1 12] \
        ML1A MLRA MLRB ML1B [dummy pfet_01v8_lvt 1 12]] turned] \
    [list VDD {MYR1 MY11 MY13 MYR3 MYR4 MY14 MY12 MYR2}] \
    [list VDD {MC1A MCRA MCRB MC1B}] \
    [list VDD [list [dummy pfet_01v8_lvt 0.5 6] \
        MLKA MCKA MLHP MCHP ML2A MC2A MC2B ML2B MCLP MLLP MCKB MLKB \
        [dummy pfet_01v8_lvt 0.5 6]]] \
    [list VDD {MB2 MB5}]]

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

# Find a row's ring height and a device's ring pitch; a turned device swaps the two
proc row_height {names {turned ""}} {
    set height 0.0
    foreach name $names {
        lassign $::device($name) model w l
        if {$turned ne ""} {
            set h [expr {$l + 1.43}]
        } else {
            set h [expr {$model eq "res" ? [lindex [res_geometry $l] 1] : [core_height $model $w] + 0.69}]
        }
        if {$h > $height} {set height $h}
    }
    return $height
}

proc device_width {name {turned ""}} {
    lassign $::device($name) model w l
    if {$turned ne ""} {
        return [expr {ceil(([turned_height $model $w] + 0.69) / 0.01 - 1e-6) * 0.01}]
    }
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
        lassign $row rail names turned
        set height [row_height $names $turned]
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
            } elseif {$turned ne ""} {
                set xc [expr {$x + [device_width $name turned] / 2.0}]
                if {!$::dry} {
                    set yguard [expr {([device_width $name turned] - [turned_height $model $w]) / 2.0}]
                    set cell [devcell $model $w $l $yguard {botc 0}]
                    box values 0 0 0 0
                    getcell $cell 90 child 0 0 parent [ongrid $xc]um [ongrid $ycentre]um
                }

                # Drain and source strips lie across the ends; their columns are set apart in x
                # so that one can pass the other's via on the way to its track
                set strip [expr {$l / 2.0 + 0.145}]
                set dc [ongrid [expr {$xc - [turned_shift $model]}]]
                foreach side {1 -1} net [list $d $s] {
                    set cx [expr {$dc - $side * 0.25}]
                    set cy [expr {$ycentre + $side * $strip}]
                    via1 $cx $cy h
                    lappend columns [list $net $cx $cy]
                }

                # A single gate contact, on the right; the generator's bottom contact is left off
                # to halve the poly and metal that long gates carry over the field
                set gx [expr {$dc + [gate_offset $model] + $w / 2.0}]
                via1 $gx $ycentre v
                mcon $gx $ycentre
                lappend columns [list $g $gx $ycentre]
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
                mcon $xc $gy
                lappend columns [list $g $xc $gy]
            }
            set x [expr {$x + [device_width $name $turned]}]
        }
        if {$model eq "res"} {set x [expr {$x - 0.7}]}

        # Strap the rail down every ring side of a turned row, because the generator puts the
        # ring's metal only on what are now the sides
        if {$turned ne ""} {
            set bx $rowleft
            foreach name [concat [list {}] $names] {
                if {$name ne ""} {set bx [expr {$bx + [device_width $name turned]}]}
                rect m1 [expr {$bx - 0.115}] $ycentre [expr {$bx + 0.115}] $top
            }
        }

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
        set h [row_height [lindex $row 1] [lindex $row 2]]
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

    # Leave 1.7 um to the next band, which keeps facing n-wells 1.27 um apart
    set bandbase [expr {$bandtop + 1.7}]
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

# =============================================================================
# sampler.tcl    Layout of the sampler, placed and wired in Magic
# =============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl
# The hold side lies left of x = 0 and the reference side mirrors it on the
# right. Every figure below is in um.

# The kit's generators set globals of their own, so the path gets a long name
set sampler_gds [file join [pwd] build gds sampler.gds]
file mkdir [file dirname $sampler_gds] build/layout/cells
cd build/layout/cells

snap internal
cellname create sampler
load sampler

# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------
proc internal {value} {
    return [expr {int(round($value / 0.005))}]
}

proc area {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
               [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    area $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Cuts with the metal around them: via1 is 0.085 longer on one axis in each
# metal, via2 and via3 get square pads
proc via {layer x y} {
    switch -- $layer {
        via1 {
            area metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            area metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            set half 0.13
        }
        via2 {
            area metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
            area metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            set half 0.14
        }
        via3 {
            area metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            area metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            set half 0.16
        }
    }
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y top} {
    via via1 $x $y
    if {$top >= 3} { via via2 $x $y }
    if {$top >= 4} { via via3 $x $y }
}

proc pin {name layer x y {port 0}} {
    box values [internal [expr {$x - 0.05}]] [internal [expr {$y - 0.05}]] \
               [internal [expr {$x + 0.05}]] [internal [expr {$y + 0.05}]]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# -----------------------------------------------------------------------------
# Device placement and the generated shapes
# -----------------------------------------------------------------------------
# A device is generated, centred on (x, y), and its contacts are read back
# from the cell that the generator wrote, because the generator shifts the
# diffusion when the gate is contacted on one side only.
proc device {name kind x y values} {
    global geometry
    # A y of {below NAME GAP} puts the top of this device GAP under NAME
    set below {}
    if {[llength $y] == 3} {
        set below $y
        set y 0
    }
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    if {[dict exists $parameters viagate]} {
        dict set parameters viagate 0
    }
    # A value of {flip 1} turns the device upside down after it is drawn
    set flip 0
    if {[dict exists $values flip]} {
        set flip [dict get $values flip]
        dict unset values flip
    }
    foreach {key value} $values {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters

    select cell $name
    if {$flip} {
        upsidedown
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    if {$below ne {}} {
        lassign $below - above spacing
        set y [expr {[lindex [dict get $geometry $above box] 1] - $spacing - ($y2 - $y1) * 0.0025}]
    }
    move to [expr {[internal $x] - ($x2 - $x1) / 2}] [expr {[internal $y] - ($y2 - $y1) / 2}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    dict set geometry $name box [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                      [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]

    set cell [instance list celldef $name]
    writeall force $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file

    # The cell's own lower left corner gives its origin in the top cell
    set low_x {}
    set low_y {}
    foreach {- a b} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) -?\d+ -?\d+$} \
                         [regsub {<< checkpaint >>\n(rect[^\n]*\n)*} $text ""]] {
        lappend low_x $a
        lappend low_y $b
    }
    set origin_x [expr {$x1 - [tcl::mathfunc::min {*}$low_x]}]
    set origin_y [expr {$y1 - [tcl::mathfunc::min {*}$low_y]}]
    if {$flip} {
        set high_y {}
        foreach {- - - - d} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
                                 [regsub {<< checkpaint >>\n(rect[^\n]*\n)*} $text ""]] {
            lappend high_y $d
        }
        set origin_y [expr {$y1 + [tcl::mathfunc::max {*}$high_y]}]
    }

    set layer   ""
    set columns {}
    set gates   {}
    set ring    {}
    set plates  {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            continue
        }
        if {$flip} {
            lassign [list [expr {-$d}] [expr {-$b}]] b d
        }
        set shape [list [expr {($a + $origin_x) * 0.005}] [expr {($b + $origin_y) * 0.005}] \
                        [expr {($c + $origin_x) * 0.005}] [expr {($d + $origin_y) * 0.005}]]
        switch -glob -- $layer {
            *subdiffcont  { lappend ring $shape }
            *diffc        { lappend columns $shape }
            polycont      { lappend gates $shape }
            mimcapcontact { lappend plates $shape }
        }
    }
    dict set geometry $name columns [lsort -real -index 0 $columns]
    dict set geometry $name gates   [lsort -real -index 0 $gates]
    dict set geometry $name plates  $plates
    if {[llength $ring] > 0} {
        set xs {}
        set ys {}
        foreach shape $ring {
            lappend xs [lindex $shape 0] [lindex $shape 2]
            lappend ys [lindex $shape 1] [lindex $shape 3]
        }
        dict set geometry $name ring [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                           [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
}

proc shape {name key {index ""}} {
    global geometry
    set value [dict get $geometry $name $key]
    if {$index ne ""} {
        return [lindex $value $index]
    }
    return $value
}

proc column_x {name index} {
    set contact [lindex [shape $name columns] $index]
    return [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
}

# Top and bottom of a diffusion column's contact
proc column_y {name index side} {
    set contact [shape $name columns $index]
    return [lindex $contact [expr {$side eq "top" ? 3 : 1}]]
}

# Metal1 bar over the gate contacts on one side, extended to reach the x
# given. Short fingers are contacted on alternate sides, so where all the
# fingers share one gate a poly bar joins them on the side used.
proc gate_bar {name side {reach ""} {join 0}} {
    set middle [expr {([column_y $name 0 top] + [column_y $name 0 bottom]) / 2.0}]
    set gates {}
    foreach gate [shape $name gates] {
        if {([lindex $gate 1] > $middle) == ($side eq "top")} {
            lappend gates $gate
            area viali {*}$gate
        }
    }
    set left  [expr {[lindex $gates 0 0] - 0.06}]
    set right [expr {[lindex $gates end 2] + 0.06}]
    set low   [expr {[lindex $gates 0 1] - 0.03}]
    set high  [expr {[lindex $gates 0 3] + 0.03}]
    if {$join} {
        set first [expr {[column_x $name 0] + 0.145}]
        set last  [expr {[column_x $name end] - 0.145}]
        area poly $first [expr {$low - 0.05}] $last [expr {$high + 0.05}]
    }
    if {$reach ne ""} {
        set left  [expr {min($left, $reach - 0.15)}]
        set right [expr {max($right, $reach + 0.15)}]
    }
    area metal1 $left $low $right $high
    global geometry
    dict set geometry $name bar [list $left $low $right $high]
    return [expr {($low + $high) / 2.0}]
}

# Local interconnect from a column to the guard ring
proc column_to_ring {name index side} {
    lassign [shape $name ring] x1 y1 x2 y2
    set x [column_x $name $index]
    if {$side eq "bottom"} {
        area locali [expr {$x - 0.085}] [expr {$y1 + 0.05}] [expr {$x + 0.085}] [column_y $name $index bottom]
    } else {
        area locali [expr {$x - 0.085}] [column_y $name $index top] [expr {$x + 0.085}] [expr {$y2 - 0.05}]
    }
}

# Metal1 from a column out past the guard ring, to y
proc column_out {name index y} {
    set x [column_x $name $index]
    set from [column_y $name $index [expr {$y > [column_y $name $index top] ? "top" : "bottom"}]]
    area metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
}

# Via1 on each listed column at y, joined by a metal2 bar reaching the x given
proc column_bar {name indices y {reach {}}} {
    set xs $reach
    foreach index $indices {
        set x [column_x $name $index]
        via via1 $x $y
        lappend xs $x
    }
    wire metal2 0.26 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Metal1 stub from the metal on a guard ring's side out to x, at height y
proc ring_tie {name side x y} {
    lassign [shape $name ring] x1 y1 x2 y2
    set edge [dict get [list left [expr {$x1 + 0.085}] right [expr {$x2 - 0.085}] \
                             top [expr {($x1 + $x2) / 2.0}]] $side]
    wire metal1 0.3 $edge $y $x $y
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
set stack   3.0
set gap     0.6

# Supply trunks in metal3, each side as close as its widest device allows
proc trunk {net sign} {
    return [dict get {VSS,-1 -13.6 VDD,-1 -14.6 VSS,1 16.6 VDD,1 17.6} $net,$sign]
}

# Rows from the pair down to the bias, both sides mirrored. The switch and
# its dummy are one diffusion of three fingers: the outer two are the switch
# (SMP) and the middle one, between the two HOLD columns, is the dummy (SMPB).
# The pair's gate sits right above them, because every um of HOLD costs
# tracking time.
foreach {side sign tie} {hold -1 viagl ref 1 viagr} {
    set x [expr {$sign * $stack}]
    set pair   [dict get {hold XM1 ref XM2} $side]
    set switch [dict get {hold XS ref XSR} $side]
    device $pair   pfet_01v8_lvt $x 0.0                    [list w 2 l 0.35 topc 0 botc 1 $tie 100]
    device $switch nfet_01v8_lvt $x [list below $pair 0.5] [list w 2 l 0.15 nf 3 topc 1 botc 1 flip 1 $tie 100]
}
device XF  nfet_03v3_nvt -4.0  [list below XS $gap]  {w 2 l 0.5 nf 5 topc 1 botc 0 viasrc 0 viagl 100}
device XFR nfet_03v3_nvt  3.0  [list below XSR $gap] {w 2 l 0.5 nf 1 topc 1 botc 0 viagr 100}
device XNF nfet_01v8    -6.64  [list below XF $gap]  {w 0.5 l 0.25 nf 20 topc 0 botc 1 viasrc 0 viadrn 0 viagl 100}
device XNR nfet_01v8     2.32  [list below XF $gap]  {w 0.5 l 0.25 nf 4 topc 0 botc 1 viasrc 0 viadrn 0 viagr 100}
device XNB nfet_01v8    -2.0   [list below XNF $gap] {w 1 l 0.5 topc 1 botc 0 viagl 100}
device XPM pfet_01v8     3.0   [list below XNR $gap] {w 4 l 1 nf 2 topc 0 botc 1 viagt 100}
lassign [dict get $geometry XFR box] - low - high
device XCR cap_mim_m3_1 11.77 [expr {($low + $high) / 2.0}] {w 8 l 8}
device XCB cap_mim_m3_1 13.77 -18.9 {w 4 l 4}
set pair_y [expr {([lindex [dict get $geometry XM1 box] 1] + [lindex [dict get $geometry XM1 box] 3]) / 2.0}]

select clear

# -----------------------------------------------------------------------------
# Input pair: gates to the holds, sources and wells on TAIL
# -----------------------------------------------------------------------------
set tail_y [expr {[lindex [shape XM1 ring] 3] + 1.2}]
foreach {pair sign outer inner drain port} {XM1 -1 0 1 DP 8 XM2 1 1 0 DN 9} {
    gate_bar $pair bottom
    column_to_ring $pair $outer top
    lassign [shape $pair ring] x1 y1 x2 y2
    set pad_y [expr {$y2 + 0.6}]
    column_out $pair $inner $pad_y
    pin $drain metal1 [column_x $pair $inner] [expr {$pad_y - 0.1}] $port
    set well_x [expr {$sign < 0 ? $x1 + 0.085 : $x2 - 0.085}]
    via via1 $well_x $pair_y
    wire metal2 0.3 $well_x $pair_y $well_x $tail_y
    wire metal2 0.3 $well_x $tail_y 0 $tail_y
}

# -----------------------------------------------------------------------------
# Switches and dummies
# -----------------------------------------------------------------------------
# HOLD leaves both middle columns through via1 and rises in metal2 to the
# pair's gate. The outer columns (FOUT) drop in metal1 to a bar under the
# device, and the dummy's gate contact leaves in metal2 towards the axis.
foreach {switch pair} {XS XM1 XSR XM2} {
    set high [expr {[column_y $switch 1 top] - 0.25}]
    via via1 [column_x $switch 1] $high
    via via1 [column_x $switch 2] $high
    wire metal2 0.26 [column_x $switch 1] $high [column_x $switch 2] $high
    set gate [shape $pair gates 0]
    set gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 - 0.05}]
    via via1 $gate_x $gate_y
    wire metal2 0.26 $gate_x $high $gate_x $gate_y

    set fout_y [expr {([lindex [shape $switch ring] 1] + [lindex [shape [dict get {XS XF XSR XFR} $switch] ring] 3]) / 2.0}]
    column_out $switch 0 $fout_y
    column_out $switch 3 $fout_y
    wire metal1 0.34 [column_x $switch 0] $fout_y [column_x $switch 3] $fout_y
    set switch_out($switch) $fout_y

    set dummy_gate [lindex [shape $switch gates] 1]
    area viali {*}$dummy_gate
    set dummy_x [expr {([lindex $dummy_gate 0] + [lindex $dummy_gate 2]) / 2.0}]
    set dummy_y [expr {([lindex $dummy_gate 1] + [lindex $dummy_gate 3]) / 2.0 - 0.05}]
    area metal1 [expr {$dummy_x - 0.145}] [expr {$dummy_y - 0.065}] [expr {$dummy_x + 0.145}] [expr {$dummy_y + 0.165}]
    via via1 $dummy_x $dummy_y
    wire metal2 0.26 $dummy_x $dummy_y 0.0 $dummy_y
}
set smp_y  [gate_bar XS top 0.0]
set smpb_y $dummy_y
gate_bar XSR top 0.0

# -----------------------------------------------------------------------------
# Followers, sinks and the reference capacitor
# -----------------------------------------------------------------------------
# The follower's outputs and the sink's drains leave their devices in metal1
# and meet in one bar between the two rows. No bar crosses a gate, because
# every fF on RING or FOUT costs tracking time.
set odd  {}
set even {}
for {set index 0} {$index <= 20} {incr index} {
    if {$index % 2} { lappend odd $index } else { lappend even $index }
}
set ring_y [gate_bar XF top]
set vref_y [gate_bar XFR top]
set nb_y   [gate_bar XNF bottom 0.0 1]
gate_bar XNR bottom 0.0 1

foreach {follower outputs supplies sink drains sources sign} [list \
        XF {0 2 4} {1 3 5} XNF $odd $even -1 \
        XFR 1 0 XNR {1 3} {0 2 4} 1] {
    set join_y [expr {([lindex [shape $follower ring] 1] + [lindex [shape $sink ring] 3]) / 2.0}]
    set xs {}
    foreach index $outputs {
        column_out $follower $index $join_y
        lappend xs [column_x $follower $index]
    }
    # The sink's columns carry no metal1 along the fingers: each drain gets
    # one contact at its top end, under a minimum-width stub. The stub passes
    # the gate contacts on NB, and every 0.1 fF from FOUT to NB costs about
    # 0.1 ps of tracking at ss_125c_1v71.
    foreach index $drains {
        set x [column_x $sink $index]
        set top_y [column_y $sink $index top]
        area viali [expr {$x - 0.085}] [expr {$top_y - 0.19}] [expr {$x + 0.085}] [expr {$top_y - 0.02}]
        area metal1 [expr {$x - 0.115}] [expr {$top_y - 0.25}] [expr {$x + 0.115}] [expr {$top_y + 0.05}]
        area metal1 [expr {$x - 0.07}] $top_y [expr {$x + 0.07}] $join_y
        lappend xs $x
    }
    wire metal1 0.3 [tcl::mathfunc::min {*}$xs] $join_y [tcl::mathfunc::max {*}$xs] $join_y
    set output_bar($follower) $join_y

    # Drains on VDD through a via row just under the diffusion. The large
    # follower's drain columns carry metal1 only at that end, which keeps
    # metal1 on VDD away from RING and FOUT along the fingers.
    set supply_y [expr {[column_y $follower 0 bottom] - 0.3}]
    foreach index $supplies {
        set x [column_x $follower $index]
        set bottom_y [column_y $follower $index bottom]
        if {$follower eq "XF"} {
            area viali [expr {$x - 0.085}] [expr {$bottom_y + 0.02}] [expr {$x + 0.085}] [expr {$bottom_y + 0.19}]
            area metal1 [expr {$x - 0.115}] $bottom_y [expr {$x + 0.115}] [expr {$bottom_y + 0.25}]
        }
        column_out $follower $index [expr {$supply_y - 0.16}]
    }
    column_bar $follower $supplies $supply_y [list [trunk VDD $sign]]
    via via2 [trunk VDD $sign] $supply_y

    # Sources on VSS through a via row in the middle of the sink, with metal1
    # only at the vias, to keep it away from the drains
    set middle [expr {([column_y $sink 0 top] + [column_y $sink 0 bottom]) / 2.0}]
    foreach index $sources {
        set x [column_x $sink $index]
        area viali [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
    }
    column_bar $sink $sources $middle [list [trunk VSS $sign]]
    via via2 [trunk VSS $sign] $middle
}

# Switch outputs down to the follower's nearest output column
foreach {switch follower output} {XS XF 4 XSR XFR 1} {
    set x [column_x $follower $output]
    set to [expr {[column_y $follower $output top] - 0.25}]
    via via1 $x $switch_out($switch)
    wire metal2 0.26 $x $switch_out($switch) $x $to
    via via1 $x $to
}

# Top plate to REFF, through a via stack clear of the bottom plate
set reff_y $output_bar(XFR)
set plate  [lindex [shape XCR plates] 0]
set entry  [expr {[lindex $plate 1] + 0.6}]
wire metal1 0.3 [column_x XFR 1] $reff_y 5.0 $reff_y
stack 5.0 $reff_y 4
area metal3 4.6 [expr {$reff_y - 0.35}] 5.3 [expr {$reff_y + 0.35}]
wire metal4 0.4 5.0 $reff_y 5.0 $entry
wire metal4 0.4 5.0 $entry [expr {[lindex $plate 0] + 0.5}] $entry
lassign [shape XCR box] x1 y1 x2 y2
wire metal3 0.6 [expr {$x2 - 0.3}] [expr {($y1 + $y2) / 2.0}] [trunk VSS 1] [expr {($y1 + $y2) / 2.0}]

# -----------------------------------------------------------------------------
# Bias: diode sink and the mirror from IB_SSPD
# -----------------------------------------------------------------------------
column_to_ring XNB 0 bottom
set nb_mid [expr {([column_y XNB 1 top] + [column_y XNB 1 bottom]) / 2.0}]
column_bar XNB 1 $nb_mid [list 0.0]
set diode_y [gate_bar XNB top 0.0]
stack 0.0 $diode_y 4
stack 0.0 $nb_y 2

foreach index {0 2} { column_to_ring XPM $index top }
set mirror_mid [expr {([column_y XPM 1 top] + [column_y XPM 1 bottom]) / 2.0}]
column_bar XPM 1 $mirror_mid [list 0.0]
wire metal2 0.26 0.0 $nb_y 0.0 [expr {min($diode_y, $nb_mid, $mirror_mid)}]
lassign [shape XPM ring] x1 y1 x2 y2
set ib_y [gate_bar XPM bottom [expr {$x2 + 0.6}]]
ring_tie XPM top [trunk VDD 1] [expr {$y2 - 0.085}]

# NB decoupling, placed like XCR
set plate [lindex [shape XCB plates] 0]
set plate_x [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
wire metal4 0.4 0.0 $diode_y $plate_x $diode_y
wire metal4 0.4 $plate_x $diode_y $plate_x [expr {[lindex $plate 3] - 0.5}]
lassign [shape XCB box] x1 y1 x2 y2
wire metal3 0.6 [expr {$x2 - 0.3}] [expr {($y1 + $y2) / 2.0}] [trunk VSS 1] [expr {($y1 + $y2) / 2.0}]

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
set bottom [expr {[lindex [shape XPM box] 1] - 1.0}]
set top    $tail_y
foreach sign {-1 1} {
    foreach net {VSS VDD} {
        wire metal3 0.6 [trunk $net $sign] $bottom [trunk $net $sign] $top
    }
}
wire metal2 0.6 [trunk VSS -1] $bottom [trunk VSS 1] $bottom
wire metal2 0.6 [trunk VDD -1] [expr {$bottom - 1.0}] [trunk VDD 1] [expr {$bottom - 1.0}]
foreach sign {-1 1} {
    via via2 [trunk VSS $sign] $bottom
    wire metal3 0.6 [trunk VDD $sign] $bottom [trunk VDD $sign] [expr {$bottom - 1.0}]
    via via2 [trunk VDD $sign] [expr {$bottom - 1.0}]
}
stack [trunk VDD 1] [expr {[lindex [shape XPM ring] 3] - 0.085}] 3

# Guard rings on VSS
foreach {name side} {XS left XF left XNF left XNB left XSR right XFR right XNR right} {
    lassign [shape $name ring] x1 y1 x2 y2
    set y [expr {$y2 - 0.6}]
    set x [trunk VSS [expr {$side eq "left" ? -1 : 1}]]
    ring_tie $name $side $x $y
    stack $x $y 3
}

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
pin VDD     metal3 [trunk VDD -1] [expr {$bottom + 2.0}] 1
pin VSS     metal3 [trunk VSS -1] [expr {$bottom + 1.0}] 2
pin RING    metal1 [expr {[shape XF bar 2] - 0.15}] $ring_y 3
pin SMP     metal1 0.0 $smp_y 4
pin SMPB    metal2 0.0 $smpb_y 5
pin VREF    metal1 [expr {[shape XFR bar 0] + 0.15}] $vref_y 6
pin TAIL    metal2 0.0 $tail_y 7
lassign [shape XPM ring] x1 y1 x2 y2
pin IB_SSPD metal1 [expr {$x2 + 0.6}] $ib_y 10
pin HOLD    metal2 [expr {-$stack}] [expr {[lindex [shape XS ring] 3] + 0.25}]
pin REFH    metal2 $stack [expr {[lindex [shape XSR ring] 3] + 0.25}]
pin FOUT    metal1 [column_x XF 0] $output_bar(XF)
pin REFF    metal1 [column_x XFR 1] $output_bar(XFR)
pin NB      metal1 -0.5 $nb_y

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
gds write $sampler_gds
quit -noprompt

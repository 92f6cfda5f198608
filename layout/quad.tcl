drc off
source layout/common/shapes.tcl
file mkdir build/layout
cd build/layout
file delete -force quad.mag
load quad

# HELPERS
# Generate off to one side, then centre the cell's extent on (x, y). A copy generated where an
# identical one already sits is refused.
proc device {type name x y turn args} {
    box -300um -300um -300um -300um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    centre $name $x $y $turn
}

# TRACKS
# Diffusion tracks of the upper row, mirrored below the shared rail for the lower row.
# A grounded track and two grounded columns on each side part the gate wiring from the RF
# and IF wiring, so both LO phases couple to the same nets.
array set track {
    SP 0.95 XP 1.65 XN 2.35 SN 3.05 SHIELD 4.35
    GA1 5.0 GB1 5.8 GB2 6.6 GA2 7.4
}
array set column {
    XP 8.8 SP 9.7 GA1 11.5 GB1 12.4
    XN 8.8 SN 9.7 GA2 11.5 GB2 12.4
}
set shields {10.6 13.3}
array set side {SP -1 XP -1 GA1 -1 GB1 -1 SN 1 XN 1 GA2 1 GB2 1}
array set switch {
    1 {SP XP GA1} 2 {SP XN GB1} 3 {SN XP GB2} 4 {SN XN GA2}
}

# SWITCH ARRAY
# Two rows of one-finger units, the lower row the upper one turned end for end,
# so every switch has its centroid at the origin.
set edge 7.9
set pitch 1.58
set unit 0
foreach {row order} {1 {d 1 2 3 4 1 2 3 4 d} -1 {d 4 3 2 1 4 3 2 1 d}} {
    set turn [expr {$row < 0 ? "upside" : ""}]
    foreach kind $order column_index {0 1 2 3 4 5 6 7 8 9} {
        set cx [expr {-$edge + $pitch * ($column_index + 0.5)}]
        device nfet_01v8 N$unit $cx [expr {$row * 2.13}] $turn w 3 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 100
        incr unit
        if {$kind eq "d"} {
            rect locali [expr {$cx - 0.085}] [expr {$row * 3.73}] [expr {$cx + 0.085}] [expr {$row * 4.23}]
            rect metal1 [expr {$cx - 0.145}] [expr {$row * 3.635}] [expr {$cx + 0.145}] [expr {$row * 4.54}]
            via1 $cx [expr {$row * $track(SHIELD)}]
            foreach sx {-0.22 0.22} {
                rect locali [expr {$cx + $sx - 0.085}] [expr {$row * 0.03}] [expr {$cx + $sx + 0.085}] [expr {$row * 0.53}]
            }
            continue
        }
        lassign $switch($kind) source drain gate
        via1 [expr {$cx - 0.22}] [expr {$row * $track($source)}]
        via1 [expr {$cx + 0.22}] [expr {$row * $track($drain)}]
        rect metal1 [expr {$cx - 0.145}] [expr {$row * 3.635}] [expr {$cx + 0.145}] [expr {$row * ($track($gate) + 0.2)}]
        via1 $cx [expr {$row * $track($gate)}]
    }
}
rect metal1 [expr {0.025 - $edge}] -0.115 [expr {$edge - 0.025}] 0.115

# Each track runs the array's width and on to its riser at the side of its caps.
foreach net {SP XP XN SN GA1 GB1 GB2 GA2} {
    set spread [expr {[string match G* $net] ? 0.2 : 0.15}]
    set end [expr {$side($net) * $column($net)}]
    set start [expr {-$side($net) * $edge}]
    foreach row {1 -1} {
        set y [expr {$row * $track($net)}]
        rect metal2 $start [expr {$y - $spread}] $end [expr {$y + $spread}]
        via2 $end $y
    }
}
foreach row {1 -1} {
    set y [expr {$row * $track(SHIELD)}]
    rect metal2 -13.3 [expr {$y - 0.15}] 13.3 [expr {$y + 0.15}]
    foreach x $shields {
        via2 -$x $y
        via2 $x $y
    }
}
foreach x $shields {
    foreach s {-1 1} {
        rect metal3 [expr {$s * $x - 0.22}] -12.0 [expr {$s * $x + 0.22}] 8.2
    }
}

# HALVES
# The right half (s = 1) mirrors the left one.
proc half {s} {
    global track column
    if {$s < 0} {
        lassign {SP XP GA1 GB1 DP 1 1 3 5 flip} rf if ga gb drive rc cap_rf cap_a cap_b turn
    } else {
        lassign {SN XN GA2 GB2 DN 2 2 4 6 ""} rf if ga gb drive rc cap_rf cap_a cap_b turn
    }
    proc X {x} "expr {$s * \$x}"

    # devices
    # The generator caps a MIM at 30 um, so its limits are raised for the 40 um RF caps. No rule in
    # either deck bounds the size.
    device cap_mim_m3_1 XC$cap_rf [X 37.93] 13.0 $turn w 40 l 40 wmax 40 lmax 40
    device cap_mim_m3_1 XC$cap_a [X 7.0] 15.2 $turn w 11 l 11
    device cap_mim_m3_1 XC$cap_b [X 7.0] 27.8 $turn w 11 l 11
    device res_high_po_0p35 XR$cap_a [X 32.5] -9.5 rotate l 40
    device res_high_po_0p35 XR$cap_b [X 33.4] -12.0 rotate l 40
    device res_high_po_0p35 XR$rc [X 12.7] -14.5 rotate l 4

    # Channel node to its coupling cap and resistor, under the gate columns on metal2. The last via
    # stays clear of the cap's edge (capm.8).
    set x [X $column($rf)]
    rect metal3 [expr {$x - 0.22}] -14.5 [expr {$x + 0.22}] $track($rf)
    stack $x -14.5
    via2 $x 0
    rect metal2 $x -0.3 [X 16.7] 0.3
    via2 [X 16.7] 0
    rect metal3 [X 16.7] -0.3 [X 17.1] 0.3

    # IF output
    set x [X $column($if)]
    rect metal3 [expr {$x - 0.22}] -18.5 [expr {$x + 0.22}] $track($if)
    pin $if metal3 [expr {$x - 0.22}] -18.5 [expr {$x + 0.22}] -17.5

    # phase A gate straight up into its cap's bottom plate
    set x [X $column($ga)]
    rect metal3 [expr {$x - 0.22}] -9.5 [expr {$x + 0.22}] 9.7
    stack $x -9.5

    # Phase B climbs outside the phase A cap on metal4. Its metal3 must end 1.2 um short of
    # that cap's bottom plate (capm.2b).
    set x [X $column($gb)]
    rect metal3 [expr {$x - 0.22}] -12.0 [expr {$x + 0.22}] 7.9
    stack $x -12.0
    via3 $x 7.9
    rect metal4 $x 7.6 [X 14.05] 8.2
    rect metal4 [X 13.75] 7.6 [X 14.05] 28.1
    rect metal4 [X 13.1] 27.5 [X 14.05] 28.1

    # bias ends to the lines along the bottom
    foreach {x y bottom} {54.4 -12.0 -18.1 53.5 -9.5 -17.3 15.7 -14.5 -16.5} {
        via1 [X $x] $y
        rect metal2 [X [expr {$x - 0.2}]] [expr {$bottom - 0.2}] [X [expr {$x + 0.2}]] $y
    }

    # RF drive on the coupling cap's top plate
    pin $drive metal4 [X 38.5] 12.5 [X 37.5] 13.5
}
half -1
half 1

# LO AND BIAS LINES
pin LOA metal4 -1.6 14.2 1.6 16.2
pin LOB metal4 -1.6 26.8 1.6 28.8
foreach {net x y} {VQCH 15.9 -16.5 VGQA 53.7 -17.3 VGQB 54.6 -18.1} {
    rect metal2 -$x [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    pin $net metal2 -1.0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
}
pin VSS metal1 -1.0 -0.115 1.0 0.115

select top cell
port renumber
gds write quad
quit -noprompt

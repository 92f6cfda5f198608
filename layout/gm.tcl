drc off
source layout/common/shapes.tcl
file mkdir build/layout
cd build/layout
file delete -force gm.mag
load gm

# HELPERS
proc device {type name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

proc place {name x y {turn ""}} {
    centre $name $x $y $turn
}

# TRACKS
array set track {
    RFP 1.2 RFN 2.2 DP 4.4 DN 5.4
    G1 7.9 G2 8.7 IGM1 9.5 IGM2 10.3
    PDP 12.9 PDN 13.9 GA1 17.5 GA2 18.3
}

# NMOS ARRAY
# One row of equal one-finger units, ABBA for the main pair, replicas next to the end dummies.
set nx 15.8
set pitch 1.58
set x -$nx
set unit 0
foreach kind {dummy rep1 a b b a a b b a a b b a a b b a rep2 dummy} {
    device nfet_01v8 N$unit $x 0 w 6 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 100
    set cx [expr {$x + $pitch / 2}]
    switch $kind {
        a    { set nets {RFP DP G1} }
        b    { set nets {RFN DN G2} }
        rep1 { set nets {RFN {} IGM1} }
        rep2 { set nets {RFP {} IGM2} }
        dummy {
            rect locali [expr {$cx - 0.085}] 6.73 [expr {$cx + 0.085}] 7.23
            rect metal1 [expr {$cx - 0.145}] 6.635 [expr {$cx + 0.145}] 6.965
            foreach sx {-0.22 0.22} {
                rect locali [expr {$cx + $sx - 0.085}] 0.03 [expr {$cx + $sx + 0.085}] 0.53
            }
            set x [expr {$x + $pitch}]
            incr unit
            continue
        }
    }
    lassign $nets source drain gate
    via1 [expr {$cx - 0.22}] $track($source)
    if {$drain ne ""} {
        via1 [expr {$cx + 0.22}] $track($drain)
    } else {
        rect metal1 [expr {$cx + 0.04}] 6.3 [expr {$cx + 0.335}] 6.865
    }
    rect metal1 [expr {$cx - 0.145}] 6.635 [expr {$cx + 0.145}] [expr {$track($gate) + 0.2}]
    via1 $cx $track($gate)
    set x [expr {$x + $pitch}]
    incr unit
}
rect metal1 [expr {0.025 - $nx}] -0.115 [expr {$nx - 0.025}] 0.115
foreach net {RFP RFN DP DN G1 G2 IGM1 IGM2} {
    rect metal2 -$nx [expr {$track($net) - 0.2}] $nx [expr {$track($net) + 0.2}]
}

# PMOS ARRAY
set px 4.74
set x -$px
set unit 0
foreach kind {dummy a b b a dummy} {
    set top [expr {$kind eq "dummy" ? 100 : 0}]
    device pfet_01v8 P$unit $x 11.5 w 4 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt $top viagb 100
    set cx [expr {$x + $pitch / 2}]
    rect locali [expr {$cx - 0.305}] 11.5 [expr {$cx - 0.135}] 12.0
    switch $kind {
        a { set nets {PDP GA1} }
        b { set nets {PDN GA2} }
        dummy {
            rect locali [expr {$cx + 0.135}] 11.5 [expr {$cx + 0.305}] 12.0
            rect metal1 [expr {$cx - 0.145}] 16.18 [expr {$cx + 0.145}] 16.8
            set x [expr {$x + $pitch}]
            incr unit
            continue
        }
    }
    lassign $nets drain gate
    via1 [expr {$cx + 0.22}] $track($drain)
    rect metal1 [expr {$cx - 0.145}] 16.18 [expr {$cx + 0.145}] [expr {$track($gate) + 0.2}]
    via1 $cx $track($gate)
    set x [expr {$x + $pitch}]
    incr unit
}
rect metal1 [expr {0.025 - $px}] 11.385 [expr {$px - 0.025}] 11.615
foreach net {PDP PDN GA1 GA2} {
    rect metal2 -$px [expr {$track($net) - 0.2}] $px [expr {$track($net) + 0.2}]
}

# SUPPLY AND BIAS LINES
rect metal2 -12.7 15.8 12.7 16.2
foreach s {-1 1} {
    set cx [expr {$s * ($px - $pitch / 2)}]
    via1 $cx 16.81
    rect metal2 [expr {$cx - 0.19}] 15.8 [expr {$cx + 0.19}] 16.97
}
rect metal2 -25.7 -5.2 25.7 -4.8

# HALVES
# The P half (s = -1) mirrors the N half. Nets that cross the axis are reached from the array's own tracks.
proc half {s side} {
    global track
    if {$side eq "P"} {
        lassign {RFN DP PDP G1 IGM1 GA1 1 3} rf drain pdrain gate igm ga main aux
    } else {
        lassign {RFP DN PDN G2 IGM2 GA2 2 4} rf drain pdrain gate igm ga main aux
    }
    set m [expr {$s < 0 ? "flip" : ""}]
    proc X {x} "expr {$s * \$x}"

    # devices
    device res_high_po_0p35 XR$main 0 -30 l 20
    place XR$main [X 14.5] -1.6 rotate
    device res_high_po_0p35 XR$aux 0 -30 l 20
    place XR$aux [X 14.5] -3.6 rotate
    device res_high_po_5p73 XRL$main 0 -30 l 2.5
    place XRL$main [X 10.2] 13.6 rotate
    device cap_mim_m3_1 XC$main 0 60 w 24 l 24
    place XC$main [X 32.99] 33.2 $m
    device cap_mim_m3_1 XC$aux 0 60 w 16 l 16
    place XC$aux [X 9.73] 29.2 $m
    device cap_mim_m3_1 XCR$main 0 60 w 16 l 16
    place XCR$main [X 36.33] 8.2 $m

    # source to coupling caps
    set y $track($rf)
    rect metal2 [X 15.8] [expr {$y - 0.2}] [X 27.6] [expr {$y + 0.2}]
    via2 [X 27.3] $y
    rect metal3 [X 27.0] [expr {$y - 0.22}] [X 27.6] 21.3
    pin $rf metal3 [X 27.0] 5.0 [X 27.6] 6.0

    # drain to load, aux cap and port
    set y $track($drain)
    rect metal2 [X 15.8] [expr {$y - 0.2}] [X 16.9] [expr {$y + 0.2}]
    via2 [X 16.6] $y
    set y $track($pdrain)
    rect metal2 [X 4.74] [expr {$y - 0.2}] [X 16.9] [expr {$y + 0.2}]
    via2 [X 16.6] $y
    via1 [X 7.95] $y
    rect metal3 [X 16.3] [expr {$track($drain) - 0.22}] [X 16.9] 21.3
    pin $drain metal3 [X 16.3] 7.0 [X 16.9] 8.0

    # load to supply
    via1 [X 12.45] 16.0

    # gate to bias resistor and coupling cap
    set y $track($gate)
    rect metal2 [X 15.8] [expr {$y - 0.2}] [X 25.0] [expr {$y + 0.2}]
    via2 [X 24.7] $y
    rect metal3 [X 24.4] [expr {$y - 0.22}] [X 25.0] 19.75
    via3 [X 24.7] 19.45
    rect metal4 [X 24.4] 19.15 [X 25.0] 22.0
    stack [X 4.2] -1.6
    rect metal3 [X 3.9] -1.82 [X 4.5] [expr {$y + 0.22}]
    via2 [X 4.2] $y

    # replica gate to bias resistor and its cap
    set y $track($igm)
    rect metal2 [X 15.8] [expr {$y - 0.2}] [X 26.2] [expr {$y + 0.2}]
    via2 [X 25.9] $y
    stack [X 25.9] -1.6
    rect metal3 [X 25.6] -1.82 [X 26.2] 12.3
    via3 [X 25.9] 12.0
    rect metal4 [X 25.6] 11.7 [X 28.5] 12.3
    pin $igm metal3 [X 25.6] 3.0 [X 26.2] 4.0

    # aux gate to its resistor and cap
    stack [X 2.8] -3.6
    rect metal3 [X 2.5] -3.82 [X 3.1] 19.75
    via2 [X 2.8] $track($ga)
    via3 [X 2.8] 19.45
    rect metal4 [X 2.5] 19.15 [X 3.1] 22.0

    # aux bias to VGA
    square metal1 [X 25.5] -3.6 0.22
    via1 [X 25.5] -3.6
    rect metal2 [X 25.3] -5.2 [X 25.7] -3.4
}
half -1 P
half 1 N

# PORTS
pin VSS metal1 -1.0 -0.115 1.0 0.115
pin VDD metal2 -1.0 15.8 1.0 16.2
pin VGA metal2 -1.0 -5.2 1.0 -4.8

select top cell
port renumber
writeall force
gds write gm
quit -noprompt

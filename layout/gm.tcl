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

proc tag {net x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c metal2
}

# One row of one-finger units from (x, y), gates contacted at the top. A dummy ties its gate to the
# top ring and its source and drain to the rail. A unit with no drain track is diode-connected.
proc row {prefix x y w order} {
    global track nets
    set pitch 1.58
    set left $x
    set gate [expr {$y + $w + 0.635}]
    set unit 0
    foreach kind $order {
        device nfet_01v8 $prefix$unit $x $y w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 100
        set cx [expr {$x + $pitch / 2}]
        set x [expr {$x + $pitch}]
        incr unit
        if {$kind eq "dummy"} {
            rect locali [expr {$cx - 0.085}] [expr {$gate + 0.095}] [expr {$cx + 0.085}] [expr {$gate + 0.595}]
            rect metal1 [expr {$cx - 0.145}] $gate [expr {$cx + 0.145}] [expr {$gate + 0.33}]
            foreach sx {-0.22 0.22} {
                rect locali [expr {$cx + $sx - 0.085}] [expr {$y + 0.03}] [expr {$cx + $sx + 0.085}] [expr {$y + 0.53}]
            }
            continue
        }
        lassign $nets($kind) source drain gate_net
        via1 [expr {$cx - 0.22}] $track($source)
        if {$drain ne ""} {
            via1 [expr {$cx + 0.22}] $track($drain)
        } else {
            rect metal1 [expr {$cx + 0.04}] [expr {$gate - 0.335}] [expr {$cx + 0.335}] [expr {$gate + 0.23}]
        }
        rect metal1 [expr {$cx - 0.145}] $gate [expr {$cx + 0.145}] [expr {$track($gate_net) + 0.2}]
        via1 $cx $track($gate_net)
    }
    rect metal1 [expr {$left + 0.025}] [expr {$y - 0.115}] [expr {$x - 0.025}] [expr {$y + 0.115}]
}

# TRACKS
# TAIL carries ASRC on the tail drains, ADP and ADN the aux drains. ASRC runs between the two
# drain tracks, and the aux gate tracks are spread, to keep the pair's coupling balanced.
array set track {
    RFP 1.2 RFN 2.2 DP 4.4 DN 5.4
    G1 7.9 G2 8.7 IGM1 9.5 IGM2 10.3
    VAT 11.1 VDD 13.0 LOAD 14.5 TAIL 15.0
    ADP 18.0 ASRC 19.2 ADN 20.4 GA1 22.9 GA2 24.1
}
array set nets {
    a {RFP DP G1} b {RFN DN G2} rep1 {RFN {} IGM1} rep2 {RFP {} IGM2}
    c {ASRC ADP GA1} d {ASRC ADN GA2}
}

# MAIN ARRAY
# ABBA for the main pair, replicas next to the end dummies.
set nx 15.8
row N -$nx 0 6 {dummy rep1 a b b a a b b a a b b a a b b a rep2 dummy}
foreach net {RFP RFN DP DN G1 G2 IGM1 IGM2} {
    rect metal2 -$nx [expr {$track($net) - 0.2}] $nx [expr {$track($net) + 0.2}]
}

# AUX ARRAY
# The pair sits on a VSS rail shared with the tail row, which is turned upside down below it,
# so ASRC is only a short riser across the rail. Its capacitance shunts the tail at the second harmonic.
# The tail's ring has no contacts on the rail, because they would not line up with the pair's.
set rail 17.0
set ax 7.9
row A -$ax $rail 4 {dummy c d d c d c c d dummy}

set tx 7.29
set pitch 2.43
foreach unit {0 1 2 3 4 5} {
    set cx [expr {($unit - 2.5) * $pitch}]
    device nfet_01v8 T$unit [expr {$cx - $pitch / 2}] [expr {$rail - 5.26}] w 4 l 1 nf 1 guard 1 gbc 0 topc 1 botc 0 viagt 0 viagb 0
    place T$unit $cx [expr {$rail - 2.63}] upside
    rect locali [expr {$cx - 0.73}] [expr {$rail - 0.53}] [expr {$cx - 0.56}] [expr {$rail - 0.03}]
    via1 [expr {$cx + 0.645}] $track(TAIL)
    rect metal1 [expr {$cx - 0.145}] [expr {$track(VAT) - 0.2}] [expr {$cx + 0.145}] [expr {$rail - 4.7}]
    via1 $cx $track(VAT)
}

foreach {net reach} [list VAT $tx TAIL $tx VDD 15.05 ASRC $ax ADP $ax ADN $ax GA1 $ax GA2 $ax] {
    rect metal2 -$reach [expr {$track($net) - 0.2}] $reach [expr {$track($net) + 0.2}]
}
via2 0 $track(TAIL)
via2 0 $track(ASRC)
rect metal3 -0.3 $track(TAIL) 0.3 $track(ASRC)

# BIAS LINE
rect metal2 -25.7 -5.2 25.7 -4.8

# HALVES
# The P half (s = -1) mirrors the N half. Nets that cross the axis are reached from the arrays' own tracks.
proc half {s side} {
    global track rail
    if {$side eq "P"} {
        lassign {RFN DP ADP G1 IGM1 GA1 1 3 5} rf drain aux_drain gate igm ga main aux shunt
    } else {
        lassign {RFP DN ADN G2 IGM2 GA2 2 4 6} rf drain aux_drain gate igm ga main aux shunt
    }
    set m [expr {$s < 0 ? "flip" : ""}]
    proc X {x} "expr {$s * \$x}"

    # devices
    device res_high_po_0p35 XR$main 0 -30 l 20
    place XR$main [X 14.5] -1.6 rotate
    device res_high_po_0p35 XR$aux 0 -30 l 20
    place XR$aux [X 14.5] -3.6 rotate
    device res_high_po_5p73 XRL$main 0 -30 l 2.5
    place XRL$main [X 12.6] 13.6 rotate
    device cap_mim_m3_1 XC$main 0 60 w 24 l 24
    place XC$main [X 32.99] 33.2 $m
    device cap_mim_m3_1 XC$aux 0 60 w 7 l 7
    place XC$aux [X 14.03] 24.7 $m
    device cap_mim_m3_1 XC$shunt 0 60 w 3 l 3
    place XC$shunt [X 12.03] 31.7 $m
    device cap_mim_m3_1 XCR$main 0 60 w 16 l 16
    place XCR$main [X 36.33] 8.2 $m

    # source to coupling caps
    set y $track($rf)
    rect metal2 [X 15.8] [expr {$y - 0.2}] [X 27.6] [expr {$y + 0.2}]
    via2 [X 27.3] $y
    rect metal3 [X 27.0] [expr {$y - 0.22}] [X 27.6] 21.3
    pin $rf metal3 [X 27.0] 5.0 [X 27.6] 6.0

    # drain to load, aux pair, aux cap and port
    foreach {y start} [list $track($drain) 15.8 $track(LOAD) 10.15 $track($aux_drain) 7.9] {
        rect metal2 [X $start] [expr {$y - 0.2}] [X 16.9] [expr {$y + 0.2}]
        via2 [X 16.6] $y
    }
    via1 [X 10.35] $track(LOAD)
    rect metal3 [X 16.3] [expr {$track($drain) - 0.22}] [X 16.9] 21.3
    pin $drain metal3 [X 16.3] 7.0 [X 16.9] 8.0

    # load to supply
    via1 [X 14.85] $track(VDD)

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

    # aux gate to its resistor and both caps' top plates
    stack [X 2.8] -3.6
    rect metal3 [X 2.5] -3.82 [X 3.1] 25.2
    via2 [X 2.8] $track($ga)
    via3 [X 2.8] 24.9
    rect metal4 [X 2.5] 24.6 [X 10.6] 25.2
    rect metal4 [X 10.0] 24.6 [X 10.6] 30.8

    # aux rail and shunt cap to VSS
    stack [X 7.6] 0
    stack [X 7.6] $rail
    rect metal3 [X 7.3] -0.22 [X 7.9] 31.6
    rect metal3 [X 7.3] 31.0 [X 9.8] 31.6

    # aux bias to VGA
    square metal1 [X 25.5] -3.6 0.22
    via1 [X 25.5] -3.6
    rect metal2 [X 25.3] -5.2 [X 25.7] -3.4
}
half -1 P
half 1 N

# PORTS
pin VSS metal1 -1.0 -0.115 1.0 0.115
pin VDD metal2 -1.0 12.8 1.0 13.2
pin VGA metal2 -1.0 -5.2 1.0 -4.8
pin VAT metal2 -1.0 10.9 1.0 11.3
foreach net {G1 G2 GA1 GA2 ASRC} {
    tag $net 0 $track($net)
}

select top cell
port renumber
writeall force
gds write gm
quit -noprompt

load event_latch -force
source [file join [file dirname [info script]] events_common.tcl]

# Each pin driver is drawn as two single-finger halves in parallel, because the generator's
# two-finger device puts its gate contacts on both sides.
# The flood half runs left to right from its set gate, the ebb half mirrors it from the right,
# and the latched gate and both pin drivers sit between them.
set columns {
    {clear {xpc1 0.84 0.15 1 {vdd clear_mid}} {xnc1 0.42 0.15 1 {clear_b vss}}}
    {blank {xpc2 0.84 0.15 1 {clear_mid clear_b}} {xnc2 0.42 0.15 1 {vss clear_b}}}
    {blank {xpb 0.84 0.15 1 {vdd blank_b}} {xnb 0.42 0.15 1 {vss blank_b}}}

    {trip_flood {xpsf1 0.84 0.15 1 {set_flood_b vdd}} {xnsf1 0.42 0.15 1 {set_flood_b sf1}}}
    {blank_b {xpsf2 0.84 0.15 1 {vdd set_flood_b}} {xnsf2 0.42 0.15 1 {sf1 sf2}}}
    {ebb_b {xpsf3 0.84 0.15 1 {set_flood_b vdd}} {xnsf3 0.42 0.15 1 {sf2 vss}}}
    {set_flood_b {xpqf1 0.84 0.15 1 {vdd flood_q}} {xnqf1 0.42 0.15 1 {flood_q qf1}}}
    {hold_flood_b {xpqf2 0.84 0.15 1 {flood_q vdd}} {xnqf2 0.42 0.15 1 {qf1 vss}}}
    {flood_q {xphf 0.84 0.15 1 {vdd hold_flood_b}} {xnhf 0.42 0.15 1 {hold_flood_b hf1}}}
    {clear_b {xphc 0.84 0.15 1 {hold_flood_b vdd}} {xnhc 0.42 0.15 1 {hf1 vss}}}
    {flood_q {xpif 0.84 0.15 1 {vdd flood_b}} {xnif 0.42 0.15 1 {vss flood_b}}}
    {flood_b {xpdf_a 0.84 0.15 1 {vdd flood}} {xndf_a 0.42 0.15 1 {vss flood}}}
    {flood_b {xpdf_b 0.84 0.15 1 {flood vdd}} {xndf_b 0.42 0.15 1 {flood vss}}}
    {join flood}

    {flood_b {xpl1 0.84 0.15 1 {vdd latched}} {xnl1 0.42 0.15 1 {latched nl1}}}
    {ebb_b {xpl2 0.84 0.15 1 {latched vdd}} {xnl2 0.42 0.15 1 {nl1 vss}}}
    {join latched}

    {join ebb}
    {ebb_b {xpde_a 0.84 0.15 1 {vdd ebb}} {xnde_a 0.42 0.15 1 {vss ebb}}}
    {ebb_b {xpde_b 0.84 0.15 1 {ebb vdd}} {xnde_b 0.42 0.15 1 {ebb vss}}}
    {ebb_q {xpie 0.84 0.15 1 {ebb_b vdd}} {xnie 0.42 0.15 1 {ebb_b vss}}}
    {clear_b {xphce 0.84 0.15 1 {vdd hold_ebb_b}} {xnhce 0.42 0.15 1 {vss he1}}}
    {ebb_q {xphe 0.84 0.15 1 {hold_ebb_b vdd}} {xnhe 0.42 0.15 1 {he1 hold_ebb_b}}}
    {hold_ebb_b {xpqe2 0.84 0.15 1 {vdd ebb_q}} {xnqe2 0.42 0.15 1 {vss qe1}}}
    {set_ebb_b {xpqe1 0.84 0.15 1 {ebb_q vdd}} {xnqe1 0.42 0.15 1 {qe1 ebb_q}}}
    {flood_b {xpse3 0.84 0.15 1 {vdd set_ebb_b}} {xnse3 0.42 0.15 1 {vss se2}}}
    {blank_b {xpse2 0.84 0.15 1 {set_ebb_b vdd}} {xnse2 0.42 0.15 1 {se2 se1}}}
    {trip_ebb {xpse1 0.84 0.15 1 {vdd set_ebb_b}} {xnse1 0.42 0.15 1 {se1 set_ebb_b}}}
}
array set track {
    lo.clear_b 0  lo.hold_ebb_b 0  lo.set_ebb_b 0
    lo.blank 1  lo.flood_b 1  lo.hold_flood_b 1  lo.set_flood_b 1
    lo.blank_b 2  lo.ebb_b 2
    lo.ebb 3  lo.ebb_q 3  lo.flood 3  lo.flood_q 3  lo.latched 3
    hi.clear_b 0  hi.ebb 0  hi.flood_b 0  hi.hold_ebb_b 0  hi.latched 0  hi.set_ebb_b 0
    hi.blank_b 1
    hi.ebb_b 2  hi.ebb_q 2  hi.flood 2  hi.hold_flood_b 2  hi.set_flood_b 2
    hi.flood_q 3
}
set upper {blank_b}

draw_rows
draw_tracks
draw_rails

foreach port {trip_flood trip_ebb clear} {
    stack_label $port
}
track_label blank lo.blank
foreach port {flood ebb latched} {
    join_label $port
}
rail_labels

finish event_latch

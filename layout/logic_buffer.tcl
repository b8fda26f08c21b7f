load logic_buffer -force
source [file join [file dirname [info script]] events_common.tcl]

set columns {
    {in {xp1 0.84 0.15 1 {vdd mid}} {xn1 0.42 0.15 1 {vss mid}}}
    {mid {xp2 0.84 0.15 1 {vdd out}} {xn2 0.42 0.15 1 {vss out}}}
    {join out}
}
array set track {
    lo.mid 1  lo.out 0
    hi.mid 0  hi.out 1
}
set upper {}

draw_rows
draw_tracks
draw_rails

stack_label in
join_label out
rail_labels

finish logic_buffer

load injector -force
source [file join [file dirname [info script]] vtoi_common.tcl]

# rings (x1 y1 x2 y2), and tracks by channel (y in um)
set nmos_ring {0 0 11.8 7.0}
set pmos_ring {0 8.8 11.8 16.1}
array set track {
    c0.vss 0  c0.ctrl_b 0.7  c0.ctrl 1.3  c0.vref 1.9  c0.plate 2.5  c0.plate_b 3.1
    cn.plate_ctrl 5.0  cn.ctrl_b 5.6  cn.ctrl 6.2
    cp.plate_ctrl 9.5  cp.ctrl_b 10.1  cp.ctrl 10.7
    c1.ctrl_b 13.1  c1.ctrl 13.7  c1.vref 14.3  c1.plate 14.9  c1.plate_b 15.5  c1.vdd 16.1
}
set rings {c0.vss c1.vdd}

# gate drive on the left, plate switches towards the plate pins on the right
set rows {
    3.7 up 1.2 c0 cn {
        {xn1 n 0.42 0.15 plate_ctrl {ctrl_b vss}}
        {xn2 n 0.42 0.15 ctrl_b {vss ctrl}}
        {xpd n 0.42 0.15 ctrl_b {vss plate}}
        {xtn n 0.42 0.15 ctrl {plate vref}}
        {xtn_b n 0.42 0.15 ctrl_b {vref plate_b}}
        {xpd_b n 0.42 0.15 ctrl {plate_b vss}}
    }
    11.6 down 1.2 c1 cp {
        {xp1 ph 0.84 0.15 plate_ctrl {ctrl_b vdd}}
        {xp2 ph 0.84 0.15 ctrl_b {vdd ctrl}}
        {xtp pl 0.84 0.35 ctrl_b {plate vref}}
        {xtp_b pl 0.84 0.35 ctrl {vref plate_b}}
    }
}

draw_rows $rows
rings_and_rails

# the plates leave on the right, everything else joins on the left
spine plate 12.6 {c0.plate c1.plate}
spine plate_b 13.4 {c0.plate_b c1.plate_b}
spine ctrl_b -1.0 {c0.ctrl_b cn.ctrl_b cp.ctrl_b c1.ctrl_b}
spine ctrl -1.8 {c0.ctrl cn.ctrl cp.ctrl c1.ctrl}
spine plate_ctrl -2.6 {cn.plate_ctrl cp.plate_ctrl}
spine vref -3.4 {c0.vref c1.vref}

draw_tracks

port_label plate_ctrl metal3 -2.6 7.9
port_label plate metal3 12.6 8.7
port_label plate_b metal3 13.4 9.3
port_label vref metal3 -3.4 7.9
port_label vdd metal1 1.0 [lindex $pmos_ring 3]
port_label vss metal1 1.0 [lindex $nmos_ring 1]

report_size injector
gds write injector.gds
quit -noprompt

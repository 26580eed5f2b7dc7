# Jarlin chopper clock (jarlin_clk)
# Lengths in um. Two tiers of single-finger devices face each other across one VDD rail: the
# NMOS rows lie outside, next to the VSS rails of the p-tap ring, and the PMOS rows inside, in
# one n-well. Source and drain strips run on metal1 to metal2 buses in the channel on their
# row's outer side, gates to the channel between the rows, and metal3 columns join the buses of
# one net across channels. Inputs leave on metal2 at the left edge, the phases on metal3 at the
# top edge.

source layout/geometry.tcl

proc label_at {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
}

# Devices of the lower tier, left to right: the NMOS and PMOS of one column share their gate
# unless the column is shifted, which moves the PMOS right so that two gates fit.
set lower {
    {{xnschmitt0 1 8 VSS EN schmitt_n} {xpschmitt0 3 8 VDD EN schmitt_p}}
    {{xnschmitt1 1 8 schmitt_n EN schmitt} {xpschmitt1 3 8 schmitt_p EN schmitt}}
    {{xnfeedback 1 8 schmitt_n schmitt VDD} {xpfeedback 3 8 schmitt_p schmitt VSS}}
    {{xnenable 1 0.15 VSS schmitt enable} {xpenable 2 0.15 VDD schmitt enable}}
    {{xnrun0 1 0.15 VSS CHOP run_mid} {xprun0 1 0.15 VDD CHOP run_n}}
    {{xnrun1 1 0.15 run_mid enable run_n} {xprun1 1 0.15 run_n enable VDD}}
    {{xnrun 1 0.15 VSS run_n run} {xprun 2 0.15 VDD run_n run}}
    {{xngate0 1 0.15 VSS CLK gate_mid} {xpgate0 1 0.15 VDD CLK clock_gate_n}}
    {{xngate1 1 0.15 gate_mid run clock_gate_n} {xpgate1 1 0.15 clock_gate_n run VDD}}
    {{xnclock_square 1 0.15 VSS clock_gate_n clock_square} {xpclock_square 2 0.15 VDD clock_gate_n clock_square}}
    {{xnclock_n 1 0.15 VSS clock_square clock_n} {xpclock_n 2 0.15 VDD clock_square clock_n}}
    {{xnclock 1 0.15 VSS clock_n clock} {xpclock 2 0.15 VDD clock_n clock}}
    {{xnmaster_in 1 0.15 state_late_n clock_n master} {xpmaster_in 1 0.15 state_late_n clock master} shifted}
    {{xnmaster_nor0 1 0.15 VSS master master_q} {xpmaster_nor1 2 0.15 master_nor_mid master master_q}}
    {{xnmaster_nor1 1 0.15 master_q run_n VSS} {xpmaster_nor0 2 0.15 master_nor_mid run_n VDD}}
    {{xnmaster_back 0.42 0.15 VSS master_q master_back} {xpmaster_back 0.42 0.15 VDD master_q master_back}}
    {{xnmaster_hold 0.42 0.15 master_back clock master} {xpmaster_hold 0.42 0.15 master_back clock_n master} shifted}
}

# Devices of the upper tier. The drivers stand at fixed places, so that the outputs keep theirs on
# the top edge. The state's delay lies next to the load NORs on short wires: CH2 and CH3 must swap
# before CH1 closes, the schematic leaves that only tens of ps at ff_hot, and wire on state_late
# soon takes them. Each phase's NOR and pre-driver lie on its own side of the drivers, and the
# slave latch at the right end above the master.
set upper {
    {{xnstate_delay0 0.42 2 VSS state state_delay} {xpstate_delay0 0.84 2 VDD state state_delay}}
    {{xnstate_delay1 0.42 2 VSS state_delay state_late} {xpstate_delay1 0.84 2 VDD state_delay state_late}}
    {{xnstate_late_n 1 0.15 VSS state_late state_late_n} {xpstate_late_n 2 0.15 VDD state_late state_late_n}}
    {{xnload1_nor0 1 0.15 VSS state_late load1_set} {xpload1_nor1 2 0.15 load1_mid state_late load1_set}}
    {{xnload1_nor1 1 0.15 load1_set load2_set VSS} {xpload1_nor0 2 0.15 load1_mid load2_set VDD}}
    {{xnload2_nor0 1 0.15 VSS state_late_n load2_set} {xpload2_nor1 2 0.15 load2_mid state_late_n load2_set}}
    {{xnphase1_nor0 1 0.15 VSS state phase1_set} {xpphase1_nor1 2 0.15 phase1_mid state phase1_set}}
    {{xnphase1_nor1 1 0.15 phase1_set phase2_late VSS} {xpphase1_nor0 2 0.15 phase1_mid phase2_late VDD}}
    {{xnphase1_pre 1 0.15 VSS phase1_set phase1_n} {xpphase1_pre 2 0.15 VDD phase1_set phase1_n}}
    {{xnphase1_delay0 0.42 2 VSS PHASE1 phase1_delay} {xpphase1_delay0 0.84 2 VDD PHASE1 phase1_delay}}
    {{xnphase1_delay1 0.42 2 VSS phase1_delay phase1_late} {xpphase1_delay1 0.84 2 VDD phase1_delay phase1_late}}
    {at 21.22}
    {{xnphase1 2 0.15 VSS phase1_n PHASE1} {xpphase1 4 0.15 VDD phase1_n PHASE1}}
    {{xnphase2 2 0.15 VSS phase2_n PHASE2} {xpphase2 4 0.15 VDD phase2_n PHASE2}}
    {{xnfold1 2 0.15 VSS load2_set FOLD1} {xpfold1 4 0.15 VDD load2_set FOLD1}}
    {{xnfold2 2 0.15 VSS load1_set FOLD2} {xpfold2 4 0.15 VDD load1_set FOLD2}}
    {{xnphase2_delay0 0.42 2 VSS PHASE2 phase2_delay} {xpphase2_delay0 0.84 2 VDD PHASE2 phase2_delay}}
    {{xnphase2_delay1 0.42 2 VSS phase2_delay phase2_late} {xpphase2_delay1 0.84 2 VDD phase2_delay phase2_late}}
    {at 32.02}
    {{xnload1 2 0.15 VSS load1_set LOAD1_N} {xpload1 4 0.15 VDD load1_set LOAD1_N}}
    {{xnload2 2 0.15 VSS load2_set LOAD2_N} {xpload2 4 0.15 VDD load2_set LOAD2_N}}
    {{xnload2_nor1 1 0.15 load2_set load1_set VSS} {xpload2_nor0 2 0.15 load2_mid load1_set VDD}}
    {{xnphase2_nor1 1 0.15 phase2_set phase1_late VSS} {xpphase2_nor0 2 0.15 phase2_mid phase1_late VDD}}
    {{xnphase2_nor0 1 0.15 VSS state_n phase2_set} {xpphase2_nor1 2 0.15 phase2_mid state_n phase2_set}}
    {{xnphase2_pre 1 0.15 VSS phase2_set phase2_n} {xpphase2_pre 2 0.15 VDD phase2_set phase2_n}}
    {{xnslave_back 1 0.15 VSS state state_n} {xpslave_back 2 0.15 VDD state state_n}}
    {{xnslave_nor1 1 0.15 state run_n VSS} {xpslave_nor0 2 0.15 slave_nor_mid run_n VDD}}
    {{xnslave_nor0 1 0.15 VSS slave state} {xpslave_nor1 2 0.15 slave_nor_mid slave state}}
    {{xnslave_hold 0.42 0.15 state_n clock_n slave} {xpslave_hold 0.42 0.15 state_n clock slave} shifted}
    {{xnslave_in 1 0.15 master_q clock slave} {xpslave_in 1 0.15 master_q clock_n slave} shifted}
}

set inputs {EN CHOP CLK}
set outputs {PHASE1 PHASE2 FOLD1 FOLD2 LOAD1_N LOAD2_N}

# channels and rails from the bottom up
set order {vss_low n_low g_low p_low vdd p_high g_high n_high vss_high top}
proc level {channel} {
    global order
    return [lsearch $order $channel]
}

set gap 0.35
set shift 0.55
set x_first 1.5
set track_pitch 0.6
set column_pitch 0.9

# Placement along x, and the pins that each device leaves in the channels
set devices {}
set pins [dict create]
set rail_stubs {}
proc pin {channel net x from} {
    global pins
    set items {}
    if {[dict exists $pins $channel $net]} {
        set items [dict get $pins $channel $net]
    }
    lappend items [list $x $from]
    dict set pins $channel $net $items
}

set right 0
foreach tier {low high} columns [list $lower $upper] {
    set cursor $x_first
    foreach column $columns {
        if {[lindex $column 0] eq "at"} {
            set x [lindex $column 1]
            if {$cursor > $x + 1e-6} {
                error "no room before the devices at $x"
            }
            set cursor $x
            continue
        }
        lassign $column ndevice pdevice shifted
        set offset [expr {$shifted eq "shifted" ? $shift : 0.0}]
        set nl [lindex $ndevice 2]
        set pl [lindex $pdevice 2]
        if {$offset == 0.0 && $nl != $pl} {
            error "[lindex $ndevice 0]: a shared gate needs equal lengths"
        }
        foreach device [list $ndevice $pdevice] type {nfet_01v8 pfet_01v8} x [list $cursor [expr {$cursor + $offset}]] {
            lassign $device name w l left gate right_net
            set row [string index $type 0]_$tier
            lappend devices [list $name $type $w $l $x $tier]
            set supply [expr {$type eq "nfet_01v8" ? "VSS" : "VDD"}]
            foreach net [list $left $right_net] strip [list [expr {$x + 0.145}] [expr {$x + $l + 0.435}]] {
                if {$net eq $supply} {
                    lappend rail_stubs [list $strip $row $name]
                } else {
                    pin [string index $type 0]_$tier $net $strip [list strip $row $name]
                }
            }
        }
        set ngate [lindex $ndevice 4]
        set pgate [lindex $pdevice 4]
        set nx [expr {$cursor + 0.29 + $nl / 2.0}]
        set px [expr {$cursor + $offset + 0.29 + $pl / 2.0}]
        if {$offset == 0.0 && $ngate eq $pgate} {
            pin g_$tier $ngate $nx [list through $tier]
        } else {
            pin g_$tier $ngate $nx [list gate n_$tier [lindex $ndevice 0]]
            pin g_$tier $pgate $px [list gate p_$tier [lindex $pdevice 0]]
        }
        set cursor [expr {$cursor + max($nl + 0.58, $pl + 0.58 + $offset) + $gap}]
    }
    set right [expr {max($right, $cursor)}]
}

# The ring lies 0.6 um beyond the n-well, and the n-well 0.6 um beyond the last diffusion.
set width [expr {$right - $gap + 1.8}]

# Metal3 columns: each net with buses in more than one channel, and each phase output
proc span_of {net} {
    global pins
    set levels {}
    dict for {channel nets} $pins {
        if {[dict exists $nets $net]} {lappend levels [level $channel]}
    }
    return [lsort -integer $levels]
}

proc extent {channel net} {
    global pins
    set xs [lmap item [dict get $pins $channel $net] {lindex $item 0}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

set columns [dict create]
proc free {x low high} {
    global columns column_pitch
    dict for {net column} $columns {
        lassign $column cx clow chigh
        if {$low <= $chigh && $clow <= $high && abs($x - $cx) < $column_pitch} {
            return 0
        }
    }
    return 1
}

# The column goes where the buses it joins need the least extension, or the nearest free place.
proc place_column {net low high {floor -1e9}} {
    global pins columns width order
    set ends {}
    set ranges {}
    foreach index [span_of $net] {
        set channel [lindex $order $index]
        if {$channel in {vss_low vdd vss_high}} continue
        set range [extent $channel $net]
        lappend ranges $range
        lappend ends {*}$range
    }
    set best ""
    foreach x $ends {
        set cost 0.0
        foreach range $ranges {
            lassign $range a b
            set cost [expr {$cost + max(0.0, $a - $x, $x - $b)}]
        }
        if {$best eq "" || $cost < $best_cost - 1e-6} {
            set best $x
            set best_cost $cost
        }
    }
    if {$best eq ""} {
        set best [expr {$width / 2.0}]
    }
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set x [on_grid [expr {$best + $sign * $step * 0.05}]]
            if {$x < 1.5 || $x > $width - 1.5 || $x < $floor} continue
            if {[free $x $low $high]} {
                dict set columns $net [list $x $low $high]
                return $x
            }
        }
    }
    error "no room for the column of $net"
}

# supplies met off their own row join the nearest rail
foreach net {VDD VSS} {
    set levels [span_of $net]
    if {$levels eq ""} continue
    set rails [expr {$net eq "VDD" ? {vdd} : {vss_low vss_high}}]
    foreach index $levels {
        set nearest ""
        foreach rail $rails {
            set distance [expr {abs([level $rail] - $index)}]
            if {$nearest eq "" || $distance < $nearest_distance} {
                set nearest $rail
                set nearest_distance $distance
            }
        }
        pin $nearest $net 0 rail
    }
}

# phase outputs first, in their order along the top edge
set floor -1e9
foreach net $outputs {
    set levels [span_of $net]
    set x [place_column $net [lindex $levels 0] [level top] $floor]
    set floor [expr {$x + 1.0}]
}

# then the longest columns, which have the fewest free places
set spans {}
foreach net [lsort [dict keys [dict merge {*}[dict values $pins]]]] {
    set levels [span_of $net]
    if {$net ni $outputs && [llength $levels] > 1} {
        lappend spans [list $net [lindex $levels 0] [lindex $levels end]]
    }
}
foreach span [lsort -decreasing -command {apply {{a b} {
    expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}
}}} $spans] {
    place_column {*}$span
}

# Tracks: left-edge packing of each channel's buses, inputs running out to the left edge
set tracks [dict create]
set buses [dict create]
foreach channel {n_low g_low p_low p_high g_high n_high} {
    set intervals {}
    if {![dict exists $pins $channel]} {
        dict set tracks $channel {0 {}}
        continue
    }
    dict for {net items} [dict get $pins $channel] {
        lassign [extent $channel $net] a b
        if {[dict exists $columns $net]} {
            set cx [lindex [dict get $columns $net] 0]
            set a [expr {min($a, $cx)}]
            set b [expr {max($b, $cx)}]
        }
        if {$net in $inputs} {
            set a 0.2
        }
        lappend intervals [list $net [expr {$a - 0.2}] [expr {$b + 0.2}]]
    }
    set ends {}
    set assignment [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net a b
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.3 > $a} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $b
        } else {
            lset ends $index $b
        }
        dict set assignment $net $index
        dict set buses $channel $net [list $a $b]
    }
    dict set tracks $channel [list [llength $ends] $assignment]
}

proc count {channel} {
    global tracks
    return [lindex [dict get $tracks $channel] 0]
}

# Heights from the bottom up, track 0 lowest in each channel. Buses are 0.4 um wide and keep
# 0.4 um from rails and diffusion; 0.39 um (NMOS) and 0.435 um (PMOS) are the generator's gate
# contacts beyond the diffusion.
proc widest {tier type} {
    global devices
    set w 0
    foreach device $devices {
        lassign $device name device_type dw l x device_tier
        if {$device_tier eq $tier && $device_type eq $type} {
            set w [expr {max($w, $dw)}]
        }
    }
    return $w
}

set rail_vss 1.0
set rail_vdd 1.2
set base [dict create]
set y [expr {$rail_vss + 0.5}]
dict set base n_low $y
set y [expr {$y + $track_pitch * max([count n_low] - 1, 0) + 0.2 + 0.4 + [widest low nfet_01v8]}]
set n_low_top $y
set y [expr {$y + 0.39 + 0.4}]
dict set base g_low $y
set y [expr {$y + $track_pitch * max([count g_low] - 1, 0) + 0.2 + 0.45 + 0.435}]
set p_low_bottom $y
set y [expr {$y + [widest low pfet_01v8] + 0.4 + 0.2}]
dict set base p_low $y
set y [expr {$y + $track_pitch * max([count p_low] - 1, 0) + 0.5}]
set vdd_bottom $y
set y [expr {$y + $rail_vdd + 0.5}]
dict set base p_high $y
set y [expr {$y + $track_pitch * max([count p_high] - 1, 0) + 0.2 + 0.4 + [widest high pfet_01v8]}]
set p_high_top $y
set y [expr {$y + 0.435 + 0.4}]
dict set base g_high $y
set y [expr {$y + $track_pitch * max([count g_high] - 1, 0) + 0.2 + 0.45 + 0.39}]
set n_high_bottom $y
set y [expr {$y + [widest high nfet_01v8] + 0.4 + 0.2}]
dict set base n_high $y
set y [expr {$y + $track_pitch * max([count n_high] - 1, 0) + 0.5}]
set vss_high_bottom $y
set height [expr {$y + $rail_vss}]

proc track_y {channel net} {
    global base tracks rail_vss vdd_bottom rail_vdd vss_high_bottom track_pitch
    switch $channel {
        vss_low {return [expr {$rail_vss / 2.0}]}
        vdd {return [expr {$vdd_bottom + $rail_vdd / 2.0}]}
        vss_high {return [expr {$vss_high_bottom + $rail_vss / 2.0}]}
    }
    set index [dict get [lindex [dict get $tracks $channel] 1] $net]
    return [expr {[dict get $base $channel] + $index * $track_pitch}]
}

# Device rows: the lower tier's NMOS aligned at their tops and PMOS at their bottoms, the
# upper tier's PMOS at their tops and NMOS at their bottoms, all towards the gate channel
proc diffusion {row w} {
    global n_low_top p_low_bottom p_high_top n_high_bottom
    switch $row {
        n_low {return [list [expr {$n_low_top - $w}] $n_low_top]}
        p_low {return [list $p_low_bottom [expr {$p_low_bottom + $w}]]}
        p_high {return [list [expr {$p_high_top - $w}] $p_high_top]}
        n_high {return [list $n_high_bottom [expr {$n_high_bottom + $w}]]}
    }
}

# Place one kit transistor by its diffusion's lower-left corner, gate contact towards the gate
# channel. The offsets are the generator's own with guard 0.
set width_of [dict create]
foreach device $devices {
    lassign $device name type w l x tier
    set row [string index $type 0]_$tier
    dict set width_of $name $w
    lassign [diffusion $row $w] bottom top
    switch $row {
        n_low {set contacts {botc 0}; set llx $x; set lly [expr {$bottom - 0.13}]}
        n_high {set contacts {topc 0}; set llx $x; set lly [expr {$bottom - 0.44}]}
        p_low {set contacts {topc 0}; set llx [expr {$x - 0.18}]; set lly [expr {$bottom - 0.5}]}
        p_high {set contacts {botc 0}; set llx [expr {$x - 0.18}]; set lly [expr {$bottom - 0.31}]}
    }
    box [on_grid $llx]um [on_grid $lly]um [on_grid $llx]um [on_grid $lly]um
    set flavour [expr {$type eq "pfet_01v8" ? "pfet_01v8_hvt" : $type}]
    magic::gencell sky130::sky130_fd_pr__$flavour $name w $w l $l nf 1 guard 0 {*}$contacts
    lassign [box values] bllx blly burx bury
    set expected [expr {$type eq "pfet_01v8" ? $w + 0.81 : $w + 0.57}]
    if {abs($bllx * 0.005 - [on_grid $llx]) > 0.003 || abs($blly * 0.005 - [on_grid $lly]) > 0.003 \
            || abs(($bury - $blly) * 0.005 - $expected) > 0.01} {
        error "$name: generator geometry changed"
    }
}

# Gate contacts' edges nearer their devices
proc pad_edge {row} {
    global n_low_top p_low_bottom p_high_top n_high_bottom
    switch $row {
        n_low {return [expr {$n_low_top + 0.16}]}
        p_low {return [expr {$p_low_bottom - 0.205}]}
        p_high {return [expr {$p_high_top + 0.205}]}
        n_high {return [expr {$n_high_bottom - 0.16}]}
    }
}

proc vertical {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# strip end inside the device, 0.3 um into its strip on the channel's side
proc strip_end {row name} {
    global width_of
    lassign [diffusion $row [dict get $width_of $name]] bottom top
    if {$row in {n_low p_high}} {
        return [expr {$bottom + 0.3}]
    }
    return [expr {$top - 0.3}]
}

# Stubs to the buses, with their vias. Strips of the lower NMOS and upper PMOS rows run down,
# and their gates up; the other two rows the other way.
dict for {channel nets} $pins {
    dict for {net items} $nets {
        if {$channel in {vss_low vdd vss_high}} continue
        set ty [track_y $channel $net]
        foreach item $items {
            lassign $item x from
            lassign $from kind row name
            set down [expr {$row in {n_low p_high}}]
            if {$kind eq "gate"} {
                set down [expr {!$down}]
            }
            set beyond [expr {$down ? $ty - 0.16 : $ty + 0.16}]
            switch $kind {
                strip {vertical $x [strip_end $row $name] $beyond}
                gate {vertical $x [pad_edge $row] $beyond}
                through {vertical $x [pad_edge n_$row] [pad_edge p_$row]}
            }
            via1 $x $ty
        }
    }
}

# Supply strips straight to their rails
foreach stub $rail_stubs {
    lassign $stub x row name
    switch $row {
        n_low {set y_rail [expr {$rail_vss - 0.3}]}
        p_low {set y_rail [expr {$vdd_bottom + 0.3}]}
        p_high {set y_rail [expr {$vdd_bottom + $rail_vdd - 0.3}]}
        n_high {set y_rail [expr {$vss_high_bottom + 0.3}]}
    }
    vertical $x [strip_end $row $name] $y_rail
}

# Buses
dict for {channel nets} $buses {
    dict for {net range} $nets {
        lassign $range a b
        set ty [track_y $channel $net]
        rect metal2 $a [expr {$ty - 0.2}] $b [expr {$ty + 0.2}]
    }
}

# Columns
dict for {net column} $columns {
    lassign $column x low high
    set ys {}
    foreach index [span_of $net] {
        set ty [track_y [lindex $order $index] $net]
        via2 $x $ty
        lappend ys $ty
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    if {$net in $outputs} {
        set y2 $height
    } else {
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Tap strip with its contacts and metal1, along the longer side
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
    }
}

# P-tap ring on VSS, its rails doubled on metal2 for the columns that land there. Its diffusion
# stays 0.15 um inside the edge so that the implant and well layers do too.
set y_low [expr {$rail_vss / 2.0}]
set y_high [expr {$vss_high_bottom + $rail_vss / 2.0}]
foreach yc [list $y_low $y_high] {
    tap p 0.15 [expr {$yc - 0.285}] [expr {$width - 0.15}] [expr {$yc + 0.285}]
    rect metal1 0 [expr {$yc - $rail_vss / 2.0}] $width [expr {$yc + $rail_vss / 2.0}]
    rect metal2 0 [expr {$yc - $rail_vss / 2.0 + 0.1}] $width [expr {$yc + $rail_vss / 2.0 - 0.1}]
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        via1 $x $yc
    }
}
foreach edge [list 0 $width] side {1 -1} {
    set x [expr {$edge + 0.435 * $side}]
    tap p [expr {$x - 0.285}] 0.215 [expr {$x + 0.285}] [expr {$height - 0.215}]
    rect metal1 $edge 0 [expr {$edge + 0.8 * $side}] $height
}

# N-well of both PMOS rows with its VDD rail in the middle, on metal1 and metal2
rect nwell 1.2 [expr {$p_low_bottom - 0.7}] [expr {$width - 1.2}] [expr {$p_high_top + 0.7}]
set y_vdd [expr {$vdd_bottom + $rail_vdd / 2.0}]
tap n 1.5 [expr {$y_vdd - 0.285}] [expr {$width - 1.5}] [expr {$y_vdd + 0.285}]
rect metal1 1.0 $vdd_bottom [expr {$width - 1.0}] [expr {$vdd_bottom + $rail_vdd}]
rect metal2 0 [expr {$vdd_bottom + 0.1}] $width [expr {$vdd_bottom + $rail_vdd - 0.1}]
for {set x 1.5} {$x < $width - 1.5} {set x [expr {$x + 2.0}]} {
    via1 $x $y_vdd
}

# Ports at the edges
label_at VSS metal1 0 0 0.6 $rail_vss
label_at VDD metal2 0 [expr {$vdd_bottom + 0.1}] 0.6 [expr {$vdd_bottom + $rail_vdd - 0.1}]
foreach net $inputs {
    set ty [track_y g_low $net]
    label_at $net metal2 0 [expr {$ty - 0.2}] 0.6 [expr {$ty + 0.2}]
}
foreach net $outputs {
    set x [lindex [dict get $columns $net] 0]
    label_at $net metal3 [expr {$x - 0.25}] [expr {$height - 0.6}] [expr {$x + 0.25}] $height
}

# Port positions for the macro, in the build log
foreach net [concat VSS VDD $inputs $outputs] {
    if {$net eq "VSS"} {
        set position [list 0.3 [expr {$rail_vss / 2.0}] metal1]
    } elseif {$net eq "VDD"} {
        set position [list 0.3 $y_vdd metal2]
    } elseif {$net in $inputs} {
        set position [list 0.3 [track_y g_low $net] metal2]
    } else {
        set position [list [lindex [dict get $columns $net] 0] [expr {$height - 0.3}] metal3]
    }
    puts "port $net [format "%.3f %.3f" {*}[lrange $position 0 1]] [lindex $position 2]"
}
puts "size [format "%.3f x %.3f" $width $height]"

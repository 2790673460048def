# The 11T bitcell drawn box by box, and its edge dummies from the same boxes.

# a second diffusion contact at x above the first one (bottom y1) on a strip
# from y0 to y0 + w, its top 0.06 um inside the strip; none ("") where the
# licon spacing does not fit
proc upper_contact {type x y0 w y1} {
    global rule
    set y [floor5 [expr {$y0 + $w - 0.06 - $rule(licon)}]]
    if {$y < $y1 + 2 * $rule(licon) - 1e-9} {
        return ""
    }
    rect $type $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect locali $x [expr {$y - $rule(li_ext)}] [expr {$x + $rule(licon)}] [expr {$y + $rule(licon) + $rule(li_ext)}]
    return $y
}

proc draw_bitcell {cell variant} {
    global rule repo_dir sram11t_devices height column  ;# column_line reads height and column
    if {$variant ni {cell dummy_row dummy_col}} {
        error "unknown bitcell variant '$variant'"
    }
    set sizes [read_sizes [file join $repo_dir sizing sram11t.sizes] $sram11t_devices]
    set g [floorplan $sizes]
    foreach device [dict keys $sizes] {
        lassign [dict get $sizes $device] W($device) L($device)
        set X($device) [dict get $g $device x]
    }
    set width [dict get $g width]
    set height [dict get $g height]
    set yn0 [dict get $g main_bottom]
    set yp0 [dict get $g p_bottom]
    set yr0 [dict get $g read_bottom]
    set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]

    start_cell $cell

    # WELL AND RAILS
    lassign [dict get $g nwell] nw0 nw1
    rect nwell 0 $nw0 $width $nw1
    lassign [dict get $g vss_bottom] a b
    rect metal1 0 $a $width $b
    lassign [dict get $g vss_top] a b
    rect metal1 0 $a $width $b
    lassign [dict get $g wl_line] wl0 wl1
    rect metal1 0 $wl0 $width $wl1
    lassign [dict get $g vdd_line] vd0 vd1
    rect metal1 0 $vd0 $width $vd1
    lassign [dict get $g rwl_line] rl0 rl1
    rect metal1 0 $rl0 $width $rl1

    # The dummy row keeps the mcons of its access and read pass gates, and
    # the metal1 between each row line and its rail puts those gates on VSS.
    if {$variant eq "dummy_row"} {
        rect metal1 0 [lindex [dict get $g vss_bottom] 1] $width $wl0
        rect metal1 0 $rl1 $width [lindex [dict get $g vss_top] 0]
    }

    # MAIN N STRIP
    set q_region [expr {$X(NM1) - $X(NA1) - $L(NA1)}]
    set f1 [expr {$X(NM3) - $X(NM1) - $L(NM1)}]
    set vss_region [expr {$X(NM4) - $X(NM3) - $L(NM3)}]
    set f2 [expr {$X(NM2) - $X(NM4) - $L(NM4)}]
    set nq_region [expr {$X(NA2) - $X(NM2) - $L(NM2)}]
    set q_reach [pulldown_reach $sizes NM1 NA1 $q_region]
    set nq_reach [pulldown_reach $sizes NM2 NA2 $nq_region]
    strip ndiffusion $sizes $g $yn0 [list \
        [list NA1 $end [reach $sizes NA1 NM1 $q_region]] \
        [list NM1 $q_reach [reach $sizes NM1 NM3 $f1]] \
        [list NM3 [reach $sizes NM3 NM1 $f1] [reach $sizes NM3 NM4 $vss_region]] \
        [list NM4 [reach $sizes NM4 NM3 $vss_region] [reach $sizes NM4 NM2 $f2]] \
        [list NM2 [reach $sizes NM2 NM4 $f2] $nq_reach] \
        [list NA2 [reach $sizes NA2 NM2 $nq_region] $end]]

    set bl_x [expr {$X(NA1) - $rule(licon_gate) - $rule(licon)}]
    set q_x [expr {$X(NM1) - 0.115 - $rule(licon)}]
    set vss_x [floor5 [expr {$X(NM3) + $L(NM3) + ($vss_region - $rule(licon)) / 2.0}]]
    set nq_x [expr {$X(NM2) + max($L(NM2), $L(PM2)) + 0.115}]
    set nbl_x [expr {$X(NA2) + $L(NA2) + $rule(licon_gate)}]
    set bl_y [diff_contact ndcontact $bl_x $yn0 $W(NA1)]
    set q_y [diff_contact ndcontact $q_x $yn0 [expr {min($W(NA1), $W(NM1))}]]
    set vss_y [diff_contact ndcontact $vss_x $yn0 [expr {min($W(NM3), $W(NM4))}]]
    set nq_y [diff_contact ndcontact $nq_x $yn0 [expr {min($W(NA2), $W(NM2))}]]
    set nbl_y [diff_contact ndcontact $nbl_x $yn0 $W(NA2)]
    # second contacts on the stack's wide diffusions: Q and NQ beside the
    # pull-down gates where the pull-down is wider than the access device, VSS
    # above the first between the footers
    set vss_top_y [upper_contact ndcontact $vss_x $yn0 [expr {min($W(NM3), $W(NM4))}] $vss_y]
    if {$W(NM1) > $W(NA1)} {
        upper_contact ndcontact [expr {$X(NM1) - $rule(licon_gate) - $rule(licon)}] $yn0 $W(NM1) $q_y
    }
    if {$W(NM2) > $W(NA2)} {
        upper_contact ndcontact [expr {$X(NM2) + $L(NM2) + $rule(licon_gate)}] $yn0 $W(NM2) $nq_y
    }

    # P STRIP
    set p_end [expr {$rule(licon_diff_end) + $rule(licon) + 0.115}]
    set vdd_region [expr {$X(NM2) - $X(NM1) - $L(PM1)}]
    set pm2_end [expr {$nq_x + $rule(licon) + $rule(licon_diff_end) - $X(NM2) - $L(PM2)}]
    strip pdiffusion $sizes $g $yp0 [list \
        [list PM1 $p_end [reach $sizes PM1 PM2 $vdd_region]] \
        [list PM2 [reach $sizes PM2 PM1 $vdd_region] $pm2_end]]
    set pq_y [diff_contact pdcontact $q_x $yp0 $W(PM1)]
    # The shared source of PM1 and PM2 is long, so each pull-up gets a VDD
    # contact beside its own gate; one contact in the middle left about 2 kOhm
    # of diffusion in series with each source.
    set vdd_contacts [list \
        [expr {$X(NM1) + $L(PM1) + $rule(licon_gate)}] \
        [expr {$X(NM2) - $rule(licon_gate) - $rule(licon)}]]
    foreach vdd_x $vdd_contacts {
        set vdd_y [diff_contact pdcontact $vdd_x $yp0 [expr {min($W(PM1), $W(PM2))}]]
    }
    set pnq_y [diff_contact pdcontact $nq_x $yp0 $W(PM2)]

    # READ STRIP
    set r2 [expr {$X(NM6) - $X(NM7) - $L(NM7)}]
    set r1 [expr {$X(NM5) - $X(NM6) - $L(NM6)}]
    strip ndiffusion $sizes $g $yr0 [list \
        [list NM7 $end [reach $sizes NM7 NM6 $r2]] \
        [list NM6 [reach $sizes NM6 NM7 $r2] [reach $sizes NM6 NM5 $r1]] \
        [list NM5 [reach $sizes NM5 NM6 $r1] $end]]
    set rvss_x [expr {$X(NM7) - $rule(licon_gate) - $rule(licon)}]
    set rbl_x [expr {$X(NM5) + $L(NM5) + $rule(licon_gate)}]
    set rvss_y [diff_contact ndcontact $rvss_x $yr0 $W(NM7)]
    set rbl_y [diff_contact ndcontact $rbl_x $yr0 $W(NM5)]

    # GATES
    set main_top [dict get $g main_top]
    set p_top [dict get $g p_top]
    set read_top [dict get $g read_top]
    set cap $rule(poly_endcap)
    set foot_y [dict get $g foot_contact_y]
    set wl_y [expr {$wl0 + ($wl1 - $wl0 - $rule(licon)) / 2.0}]

    # NQ: NM1, PM1 and NM7 on one poly line
    rect polysilicon $X(NM1) [expr {$yn0 - $cap}] [expr {$X(NM1) + $L(NM1)}] [expr {$yn0 + $W(NM1) + $cap}]
    rect polysilicon $X(NM1) [expr {$yn0 + $W(NM1)}] [expr {$X(NM1) + min($L(NM1), $L(PM1))}] [expr {$yp0 - $cap}]
    rect polysilicon $X(NM1) [expr {$yp0 - $cap}] [expr {$X(NM1) + $L(PM1)}] [expr {$yp0 + $W(PM1) + $cap}]
    rect polysilicon $X(NM1) [expr {$yp0 + $W(PM1)}] [expr {$X(NM1) + min($L(PM1), $L(NM7))}] [expr {$yr0 - $cap}]
    rect polysilicon $X(NM7) [expr {$yr0 - $cap}] [expr {$X(NM7) + $L(NM7)}] [expr {$yr0 + $W(NM7) + $cap}]
    set nq_licon [dict get $g nq_licon_y]
    poly_contact [expr {$X(NM1) - 0.12}] $nq_licon [expr {$X(NM1) - 0.17}] [expr {$X(NM1) + min($L(PM1), $L(NM7))}] sideways

    # Q: NM2 and PM2
    rect polysilicon $X(NM2) [expr {$yn0 - $cap}] [expr {$X(NM2) + $L(NM2)}] [expr {$yn0 + $W(NM2) + $cap}]
    rect polysilicon $X(NM2) [expr {$yn0 + $W(NM2)}] [expr {$X(NM2) + min($L(NM2), $L(PM2))}] [expr {$yp0 - $cap}]
    rect polysilicon $X(NM2) [expr {$yp0 - $cap}] [expr {$X(NM2) + $L(PM2)}] [expr {$yp0 + $W(PM2) + $cap}]
    set q_licon [dict get $g q_licon_y]
    poly_contact [expr {$X(NM2) - 0.12}] $q_licon [expr {$X(NM2) - 0.17}] [expr {$X(NM2) + $L(NM2)}]

    # footers LW and RW, contacts turned away from the VSS contact
    set foot_pad_y [expr {$foot_y - $rule(pad_v)}]
    rect polysilicon $X(NM3) $foot_pad_y [expr {$X(NM3) + $L(NM3)}] [expr {$yn0 + $W(NM3) + $cap}]
    set lw_x [expr {$X(NM3) + $L(NM3) - 0.10 - $rule(licon)}]
    poly_contact $lw_x $foot_y [expr {$X(NM3) - 0.17}] [expr {$X(NM3) + $L(NM3)}]
    rect polysilicon $X(NM4) $foot_pad_y [expr {$X(NM4) + $L(NM4)}] [expr {$yn0 + $W(NM4) + $cap}]
    set rw_x [expr {$X(NM4) + 0.10}]
    poly_contact $rw_x $foot_y $X(NM4) [expr {$X(NM4) + $L(NM4) + 0.17}]

    # access gates on WL
    foreach device {NA1 NA2} {
        set x $X($device)
        rect polysilicon $x [expr {$wl_y - $rule(pad_v)}] [expr {$x + $L($device)}] [expr {$yn0 + $W($device) + $cap}]
        set cx [floor5 [expr {$x + ($L($device) - $rule(licon)) / 2.0}]]
        poly_contact $cx $wl_y [expr {$cx - $rule(pad_h)}] [expr {$cx + $rule(licon) + $rule(pad_h)}]
        # the dummy column ties the gate to the bottom rail and leaves WL on no device
        if {$variant eq "dummy_col"} {
            rect locali $cx $rule(edge_li) [expr {$cx + $rule(licon)}] $wl_y
            rect viali $cx $rule(rail_mcon) [expr {$cx + $rule(mcon)}] [expr {$rule(rail_mcon) + $rule(mcon)}]
        } else {
            rect viali $cx $wl_y [expr {$cx + $rule(mcon)}] [expr {$wl_y + $rule(mcon)}]
        }
    }

    # read pass gates on RWL, joined by a poly bar above the strip
    set rwl_licon [dict get $g rwl_licon_y]
    set bar0 [expr {$rwl_licon - $rule(pad_h)}]
    set bar1 [expr {$rwl_licon + $rule(licon) + $rule(pad_h)}]
    foreach device {NM6 NM5} {
        rect polysilicon $X($device) [expr {$yr0 - $cap}] [expr {$X($device) + $L($device)}] $bar1
    }
    rect polysilicon $X(NM6) $bar0 [expr {$X(NM5) + $L(NM5)}] $bar1
    set rwl_x [floor5 [expr {($X(NM6) + $X(NM5) + $L(NM5) - $rule(licon)) / 2.0}]]
    rect pcontact $rwl_x $rwl_licon [expr {$rwl_x + $rule(licon)}] [expr {$rwl_licon + $rule(licon)}]
    rect locali [expr {$rwl_x - $rule(li_ext)}] $rwl_licon [expr {$rwl_x + $rule(licon) + $rule(li_ext)}] [expr {$rwl_licon + $rule(licon)}]
    # the dummy column ties the read pass gates to the top rail and leaves RWL on no device
    if {$variant eq "dummy_col"} {
        set mcon_y [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
        rect locali $rwl_x $rwl_licon [expr {$rwl_x + $rule(licon)}] [expr {$height - $rule(edge_li)}]
        rect viali $rwl_x $mcon_y [expr {$rwl_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
    } else {
        rect viali $rwl_x $rwl_licon [expr {$rwl_x + $rule(mcon)}] [expr {$rwl_licon + $rule(mcon)}]
    }

    # STORAGE NODES
    # Q: main strip and p strip contacts, run to the Q gate in the middle gap
    set top [expr {$pq_y + $rule(licon) + $rule(li_ext)}]
    rect locali $q_x [expr {$q_y - $rule(li_ext)}] [expr {$q_x + $rule(licon)}] $top
    rect locali $q_x $q_licon [expr {$X(NM2) + 0.05}] [expr {$q_licon + $rule(licon)}]
    # NQ: contacts up to the upper gap, run to the NQ gate
    rect locali $nq_x [expr {$nq_y - $rule(li_ext)}] [expr {$nq_x + $rule(licon)}] [expr {$nq_licon + $rule(licon)}]
    rect locali [expr {$X(NM1) - 0.12 - $rule(li_ext)}] $nq_licon [expr {$nq_x + $rule(licon)}] [expr {$nq_licon + $rule(licon)}]

    # SUPPLIES
    lassign [dict get $g vss_bottom] a b
    set mcon_y $rule(rail_mcon)
    set vss_li_top [expr {$vss_y + $rule(licon) + $rule(li_ext)}]
    if {$vss_top_y ne ""} {
        set vss_li_top [expr {$vss_top_y + $rule(licon) + $rule(li_ext)}]
    }
    rect locali $vss_x 0.085 [expr {$vss_x + $rule(licon)}] $vss_li_top
    rect viali $vss_x $mcon_y [expr {$vss_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
    set mcon_y [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
    rect locali $rvss_x [expr {$rvss_y - $rule(li_ext)}] [expr {$rvss_x + $rule(licon)}] [expr {$height - 0.085}]
    rect viali $rvss_x $mcon_y [expr {$rvss_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
    set mcon_y [floor5 [expr {($vd0 + $vd1 - $rule(mcon)) / 2.0}]]
    foreach vdd_x $vdd_contacts {
        rect viali $vdd_x $mcon_y [expr {$vdd_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
        if {$mcon_y < $vdd_y - $rule(li_ext) || $mcon_y + $rule(mcon) > $vdd_y + $rule(licon) + $rule(li_ext)} {
            rect locali $vdd_x [expr {min($mcon_y, $vdd_y)}] [expr {$vdd_x + $rule(licon)}] [expr {max($mcon_y + $rule(mcon), $vdd_y + $rule(licon))}]
        }
    }

    # COLUMN LINES ON METAL2
    set column [dict create]

    # bit lines: via1 below the contact
    set via_gap 0.06
    foreach {name x y} [list BL $bl_x $bl_y NBL $nbl_x $nbl_y] {
        set vx [column_line $name [expr {$x + $rule(licon) / 2.0}]]
        via_stack $x $y $vx [expr {$y - $via_gap - $rule(via)}]
    }

    # footers: via1 above the contact
    foreach {name x} [list LW $lw_x RW $rw_x] {
        set vx [column_line $name [expr {$x + $rule(licon) / 2.0}]]
        via_stack $x $foot_y $vx [expr {$foot_y + $rule(mcon) + $via_gap}]
    }

    # RBL: via1 halfway between RW and NBL, reached on metal1
    lassign [dict get $column RW] rw1 rw2
    lassign [dict get $column NBL] nbl1 nbl2
    set vx [column_line RBL [expr {($rw2 + $nbl1) / 2.0}]]
    via_stack $rbl_x $rbl_y $vx [floor5 [expr {$rbl_y + ($rule(mcon) - $rule(via)) / 2.0}]]

    # PORTS
    set index 0
    foreach name {BL NBL RBL LW RW} {
        lassign [dict get $column $name] x1 x2
        set mid [floor5 [expr {$height / 2.0}]]
        port_label $name metal2 $x1 [expr {$mid - 0.1}] $x2 [expr {$mid + 0.1}] [incr index]
    }
    if {$variant ne "dummy_row"} {
        port_label WL metal1 0.1 $wl0 0.3 $wl1 [incr index]
        port_label RWL metal1 0.1 $rl0 0.3 $rl1 [incr index]
    }
    port_label VDD metal1 0.1 $vd0 0.3 $vd1 [incr index]
    lassign [dict get $g vss_bottom] a b
    port_label VSS metal1 0.1 $a 0.3 $b [incr index]

    write_views $cell
    set fh [open [file join $repo_dir build mag $cell.size] w]
    puts $fh "[fmt $width] [fmt $height]"
    close $fh
    puts "$cell: [fmt $width] x [fmt $height] um"
}

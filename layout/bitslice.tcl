# bitslice layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bitslice.tcl
# It writes build/layout/bitslice.gds and the .mag views beside it.

# device sizes (w l, um), as in spice/*.spice
array set size {
    access      {0.42 0.5}
    pre_pull    {0.42 0.15}
    pre_eq      {0.42 0.15}
    read_pass   {3.0  0.15}
    write_pass  {1.5  0.15}
    sense_pre   {0.42 0.15}
    wd_inv_n    {0.42 0.15}
    wd_inv_p    {0.84 0.15}
    wd_down     {2.0  0.15}
    wd_cross    {0.84 0.15}
    wd_hold     {0.42 0.15}
    sa_tail     {1.0  0.15}
    sa_in       {2.8  0.36}
    sa_nx       {2.5  0.15}
    sa_px       {1.0  0.15}
    sa_reset    {0.42 0.15}
    sa_buf_p    {0.84 0.15}
    sa_buf_n    {0.42 0.15}
    sa_nand_p   {0.6  0.15}
    sa_nand_n   {0.6  0.15}
    sa_qi_p     {0.84 0.15}
    sa_qi_n     {0.42 0.15}
    sa_q_p      {2.0  0.15}
    sa_q_n      {1.0  0.15}
    mg_inv_n    {0.42 0.15}
    mg_inv_p    {0.84 0.15}
    mg_nand_n   {0.42 0.15}
    mg_nand_p   {0.42 0.15}
    mg_couple   {2.4  0.15}
}

# slice plan (um)
set W 12.0
set rows 16
set row_pitch 2.7
set axis 6.3
set bitline_x {1.8 4.8 7.8 10.8}
set shield_x {0.3 6.3}
set vss_x 0.3
set vdd_x 11.8
# kick and kickb rise to the couplers in metal2 lanes, WBL and WBLB to the
# write band in metal4 lanes, at the slice's edges
set kick_x {1.3 11.3}
set write_x {0.9 11.7}

# rail height and clearance, channel track pitch, and how far a gate pad
# reaches from its diffusion (n and p)
set rail 0.48
set rail_gap 0.5
set track 0.46
set npad 0.39
set ppad 0.435

# geometry
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc cbox {layer x y w h} { rect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}] }
proc hwire {layer x1 x2 y {w 0.14}} { rect $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}] }
proc vwire {layer x y1 y2 {w 0.14}} { rect $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2 }
proc mcon {x y} { cbox viali $x $y 0.17 0.17; cbox locali $x $y 0.17 0.17; cbox metal1 $x $y 0.29 0.23 }
proc via1 {x y {m1 h}} {
    cbox via1 $x $y 0.26 0.26
    if {$m1 eq "h"} { cbox metal1 $x $y 0.32 0.26 } else { cbox metal1 $x $y 0.26 0.32 }
    cbox metal2 $x $y 0.26 0.32
}
proc via2 {x y} { cbox via2 $x $y 0.28 0.28; cbox metal2 $x $y 0.28 0.37; cbox metal3 $x $y 0.33 0.33 }
proc via3 {x y} { cbox via3 $x $y 0.32 0.32; cbox metal3 $x $y 0.44 0.33; cbox metal4 $x $y 0.33 0.33 }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# a port label on a piece of an existing wire
proc tag {name layer x y} {
    box values [g [expr {$x-0.1}]]um [g [expr {$y-0.1}]]um [g [expr {$x+0.1}]]um [g [expr {$y+0.1}]]um
    label $name c $layer
    port make
}

# rails and taps
proc tap_strip {kind x1 x2 y} {
    hwire ${kind}subdiff $x1 $x2 $y 0.34
    hwire ${kind}subdiffcont [expr {$x1+0.15}] [expr {$x2-0.15}] $y 0.17
    hwire locali [expr {$x1+0.07}] [expr {$x2-0.07}] $y 0.17
    hwire viali [expr {$x1+0.15}] [expr {$x2-0.15}] $y 0.17
}
proc power_rail {net y} {
    global W rail
    set yc [expr {$y + $rail/2.}]
    hwire metal1 0 $W $yc $rail
    if {$net eq "VSS"} { tap_strip p 0.2 [expr {$W-0.2}] $yc } else { tap_strip n 0.3 [expr {$W-0.3}] $yc }
    return $yc
}

# Devices. yline is the edge of the diffusion next to the gate pad, so that
# the pads of a row line up whatever the widths; pads are up or down. A device
# drawn in parts gets w/parts, and LVS merges the parts again.
proc fet {name kind sizekey x yline pads {parts 1}} {
    global size dev
    lassign $size($sizekey) w l
    set w [expr {$w / $parts}]
    set p [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc [expr {$pads eq "up"}]
    dict set p botc [expr {$pads ne "up"}]
    box values -60um -60um -60um -60um
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name {*}$p
    set cell [instance list celldef $name]
    select cell $name
    delete
    # The generator centres its bounding box, which a one-sided pad moves off
    # the channel, so find the diffusion and place by that.
    set top [cellname list self]
    load $cell
    select top cell
    box values -20um -20um 20um 20um
    select area ${kind}diff
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    load $top
    set yc [expr {$pads eq "up" ? $yline - $w/2. : $yline + $w/2.}]
    getcell $cell child 0 0 parent [g $x]um [g [expr {$yc - ($dy1+$dy2)/2.}]]um
    identify $name
    set dev($name) [list $kind $w $l $x $yc $pads]
    # the generator's pad alone is under the metal1 area rule
    cbox metal1 $x [pad_y $name] [expr {max(0.37, $l - 0.04)}] 0.23
}
proc gx {name} { return [lindex $::dev($name) 3] }
proc yc {name} { return [lindex $::dev($name) 4] }
# centre of a source/drain stripe, left or right of the gate
proc sd {name side} {
    lassign $::dev($name) kind w l x
    set off [expr {$l/2. + 0.145}]
    return [expr {$side eq "left" ? $x - $off : $x + $off}]
}
proc edge {name which} {
    lassign $::dev($name) kind w l x y
    return [expr {$which eq "top" ? $y + $w/2. : $y - $w/2.}]
}
proc pad_y {name} {
    lassign $::dev($name) kind w l x y pads
    set off [expr {$kind eq "n" ? 0.275 : 0.32}]
    return [expr {$pads eq "up" ? $y + $w/2. + $off : $y - $w/2. - $off}]
}

# wiring of devices
# a stripe carried in metal1 away from the pad side, to a rail at y
proc stripe_to {name side y} {
    set far [expr {[lindex $::dev($name) 5] eq "up" ? [edge $name bottom] : [edge $name top]}]
    vwire metal1 [sd $name $side] $far $y 0.23
}
# facing stripes of two neighbours in a row; returns the height of the link,
# where a via on either stripe belongs
proc link {a sidea b sideb} {
    set lo [expr {max([edge $a bottom], [edge $b bottom])}]
    set hi [expr {min([edge $a top], [edge $b top])}]
    set y [expr {($lo+$hi)/2.}]
    hwire metal1 [sd $a $sidea] [sd $b $sideb] $y [expr {min(0.23, $hi-$lo)}]
    return $y
}
# via1 on a stripe, at a fraction of its length from the bottom
proc sd_via {name side {at 0.5}} {
    set y [expr {[edge $name bottom] + $at * ([edge $name top] - [edge $name bottom])}]
    via1 [sd $name $side] $y v
    return $y
}
# gate pads facing across a channel, and a gate pad to a track
proc strap {a b} { vwire locali [gx $a] [pad_y $a] [pad_y $b] 0.17 }
proc stub {name y} { vwire locali [gx $name] [pad_y $name] $y 0.17 }
# an output (metal2 between the drains) to the next gate, along a channel track
proc hop {from to y} {
    global out
    hwire metal1 $out($from) [gx $to] $y 0.26
    via1 $out($from) $y
    mcon [gx $to] $y
}

proc build {} {
    uplevel #0 {
        set dir [file normalize build/layout]
        file mkdir $dir
        cd $dir
        # load would read a cell left by an earlier run
        foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
        drc off
        units microns
        load bitslice
        cellname delete (UNNAMED)

        # Tier C: write driver, at the foot of the slice
        set yRC 0
        set yC_vss [power_rail VSS $yRC]
        set yCn [expr {$yRC + $rail + $rail_gap + max([lindex $size(wd_down) 0], [lindex $size(wd_inv_n) 0])}]
        set tC_wen [expr {$yCn + $npad + 0.31}]
        set tC_d [expr {$tC_wen + $track}]
        set tC_2 [expr {$tC_d + $track}]
        set tC_1 [expr {$tC_2 + $track}]
        set yCp [expr {$tC_1 + 0.31 + $ppad}]
        set yR3 [expr {$yCp + max([lindex $size(wd_inv_p) 0], [lindex $size(wd_cross) 0], [lindex $size(wd_hold) 0]) + $rail_gap}]
        set yC_vdd [power_rail VDD $yR3]

        # slots a micron apart; WBL comes down at MN1's drain, WBLB at MN3's
        set sc 5.9
        fet mdn n wd_inv_n [expr {$sc-2}] $yCn up
        fet mdp p wd_inv_p [expr {$sc-2}] $yCp down
        fet mn2 n wd_down [expr {$sc-1}] $yCn up
        fet mn1 n wd_down $sc $yCn up
        fet mp3 p wd_hold $sc $yCp down
        fet mp1 p wd_cross [expr {$sc+1}] $yCp down
        fet mp2 p wd_cross [expr {$sc+2}] $yCp down
        fet mn3 n wd_down [expr {$sc+3}] $yCn up
        fet mp4 p wd_hold [expr {$sc+3}] $yCp down
        fet mn4 n wd_down [expr {$sc+4}] $yCn up
        strap mdp mdn
        strap mp3 mn1
        strap mp4 mn3
        foreach {name side} {mdn left mn2 left mn4 right} { stripe_to $name $side $yC_vss }
        foreach {name side} {mdp left mp3 left mp1 right mp2 left mp4 right} { stripe_to $name $side $yC_vdd }
        link mn2 right mn1 left
        link mn3 right mn4 left
        set ywbl [link mp3 right mp1 left]
        set ywblb [link mp2 right mp4 left]

        # DB to MN2's gate
        set xdb [sd mdn right]
        vwire metal2 $xdb [sd_via mdn right] [sd_via mdp right]
        via1 $xdb $tC_2
        hwire metal1 $xdb [gx mn2] $tC_2 0.26
        stub mn2 $tC_2
        mcon [gx mn2] $tC_2
        # D to the inverter and MN4
        hwire metal1 [gx mdn] [gx mn4] $tC_d 0.26
        mcon [gx mdn] $tC_d
        stub mn4 $tC_d
        mcon [gx mn4] $tC_d
        tag D metal1 [expr {[gx mn4] - 1.1}] $tC_d
        # WEN to both strapped pairs
        hwire metal1 [gx mn1] [gx mn3] $tC_wen 0.26
        mcon [gx mn1] $tC_wen
        mcon [gx mn3] $tC_wen
        tag WEN metal1 [expr {[gx mn1] + 0.5}] $tC_wen
        # WBL and WBLB, each also to the other side's cross-coupled pfet
        set xwbl [sd mn1 right]
        set xwblb [sd mn3 left]
        vwire metal2 $xwbl [sd_via mn1 right] $yC_vdd
        via1 $xwbl $ywbl v
        via1 $xwbl $tC_1
        hwire metal1 $xwbl [gx mp2] $tC_1 0.26
        stub mp2 $tC_1
        mcon [gx mp2] $tC_1
        vwire metal2 $xwblb [sd_via mn3 left] $yC_vdd
        via1 $xwblb $ywblb v
        via1 $xwblb $tC_2
        hwire metal1 [gx mp1] $xwblb $tC_2 0.26
        stub mp1 $tC_2
        mcon [gx mp1] $tC_2
        # out to the write lanes over the VDD rail
        foreach x [list $xwbl $xwblb] lane $write_x {
            via2 $x $yC_vdd
            hwire metal3 $x $lane $yC_vdd 0.33
            via3 $lane $yC_vdd
        }

        # Tier M: margin logic. kick = nand(D, MRG) on the left, kickb =
        # nand(db, MRG) its mirror, the D inverter on the axis. Each NAND has
        # MRG outside, next to VSS, the data input inside and its output at
        # the inner stripes.
        set yRMs [expr {$yR3 + $rail + $rail_gap}]
        set yM_vss [power_rail VSS $yRMs]
        set yMn [expr {$yRMs + $rail + $rail_gap + [lindex $size(mg_nand_n) 0]}]
        set tM_mrg [expr {$yMn + $npad + 0.31}]
        set tM_d [expr {$tM_mrg + $track}]
        set tM_db [expr {$tM_d + $track}]
        set tM_kick [expr {$tM_db + $track}]
        set yMp [expr {$tM_kick + 0.31 + $ppad}]
        set yRM [expr {$yMp + max([lindex $size(mg_inv_p) 0], [lindex $size(mg_nand_p) 0]) + $rail_gap}]
        set yM_vdd [power_rail VDD $yRM]

        fet mgin n mg_inv_n $axis $yMn up
        fet mgip p mg_inv_p $axis $yMp down
        strap mgip mgin
        stripe_to mgin left $yM_vss
        stripe_to mgip left $yM_vdd
        set xmdb [sd mgin right]
        vwire metal2 $xmdb [sd_via mgin right] [sd_via mgip right]

        foreach {no ni po pi sign lane} [list mga2n mga1n mga2p mga1p -1 [lindex $kick_x 0] mgb2n mgb1n mgb2p mgb1p 1 [lindex $kick_x 1]] {
            set xo [expr {$axis + $sign*2.0}]
            set xi [expr {$axis + $sign*1.0}]
            set outside [expr {$sign < 0 ? "left" : "right"}]
            set inside [expr {$sign < 0 ? "right" : "left"}]
            fet $no n mg_nand_n $xo $yMn up
            fet $ni n mg_nand_n $xi $yMn up
            fet $po p mg_nand_p $xo $yMp down
            fet $pi p mg_nand_p $xi $yMp down
            strap $po $no
            strap $pi $ni
            # n in series from VSS outside to the output inside; p in
            # parallel with VDD on the facing stripes
            stripe_to $no $outside $yM_vss
            link $no $inside $ni $outside
            link $po $inside $pi $outside
            stripe_to $po $inside $yM_vdd
            stripe_to $pi $outside $yM_vdd
            # output: inner stripes of both, the outer p stripe, and out to the kick lane
            set xn [sd $ni $inside]
            set xp [sd $po $outside]
            vwire metal2 $xn [sd_via $ni $inside] [sd_via $pi $inside]
            via1 $xn $tM_kick
            vwire metal2 $xp $tM_kick [sd_via $po $outside]
            via1 $xp $tM_kick
            hwire metal1 $lane $xn $tM_kick 0.26
            via1 $lane $tM_kick
            mcon [gx $no] $tM_mrg
        }

        # MRG across the slice in metal3, down to both outer gates
        set yMRG [expr {$yMn - [lindex $size(mg_nand_n) 0]/2.}]
        set xmrg [expr {$axis - 0.3}]
        hwire metal1 [gx mga2n] [gx mgb2n] $tM_mrg 0.26
        via1 $xmrg $tM_mrg
        vwire metal2 $xmrg $yMRG $tM_mrg
        via2 $xmrg $yMRG
        pin MRG metal3 0 [expr {$yMRG-0.165}] $W [expr {$yMRG+0.165}]

        # D to the inverter and NAND A, db on to NAND B, and D down to the
        # write driver
        set xd [expr {$axis - 1.5}]
        hwire metal1 $xd $axis $tM_d 0.26
        via1 $xd $tM_d
        mcon [gx mga1n] $tM_d
        mcon $axis $tM_d
        hwire metal1 $xmdb [gx mgb1n] $tM_db 0.26
        via1 $xmdb $tM_db
        mcon [gx mgb1n] $tM_db
        via1 $xd $tC_d
        vwire metal2 $xd $tC_d $tM_d

        # Tier A: output buffers, NAND latch and Q driver of the sense amplifier
        set yRA [expr {$yRM + $rail + $rail_gap}]
        set yA_vss [power_rail VSS $yRA]
        set wn 0
        foreach k {sa_buf_n sa_nand_n sa_qi_n sa_q_n} { set wn [expr {max($wn, [lindex $size($k) 0])}] }
        set wp 0
        foreach k {sa_buf_p sa_nand_p sa_qi_p sa_q_p} { set wp [expr {max($wp, [lindex $size($k) 0])}] }
        set yAn [expr {$yRA + $rail + $rail_gap + $wn}]
        set tA0 [expr {$yAn + $npad + 0.31}]
        for {set i 1} {$i < 4} {incr i} { set tA$i [expr {$tA0 + $i*$track}] }
        set yAp [expr {$tA3 + 0.31 + $ppad}]
        set yA_vdd [expr {$yAp + $wp + $rail_gap}]

        # inverters: pfet, nfet, x, sizes, side of the output
        set inverters {
            m11 m12 1.5  sa_buf_p sa_buf_n right
            m13 m14 2.5  sa_buf_p sa_buf_n right
            m27 m28 5.8  sa_qi_p  sa_qi_n  right
            m29 m30 6.8  sa_q_p   sa_q_n   right
            m17 m18 10.1 sa_buf_p sa_buf_n left
            m15 m16 11.1 sa_buf_p sa_buf_n left
        }
        foreach {mp mn x pk nk side} $inverters {
            fet $mn n $nk $x $yAn up
            fet $mp p $pk $x $yAp down
            strap $mp $mn
            set other [expr {$side eq "right" ? "left" : "right"}]
            stripe_to $mn $other $yA_vss
            stripe_to $mp $other [expr {$yA_vdd + $rail/2.}]
            set out($mp) [sd $mn $side]
            vwire metal2 $out($mp) [sd_via $mn $side] [sd_via $mp $side]
        }

        # NAND latch: L = nand(OA2, LB) left, LB = nand(OB2, L) its mirror
        foreach {p_out n_out p_in n_in x_out x_in} {m19 m22 m20 m21 3.5 4.5 m23 m26 m24 m25 9.1 8.1} {
            fet $n_out n sa_nand_n $x_out $yAn up
            fet $n_in n sa_nand_n $x_in $yAn up
            fet $p_out p sa_nand_p $x_out $yAp down
            fet $p_in p sa_nand_p $x_in $yAp down
            strap $p_out $n_out
            strap $p_in $n_in
        }
        link m22 right m21 left
        set yL [link m19 right m20 left]
        link m25 right m26 left
        set yLB [link m24 right m23 left]
        stripe_to m22 left $yA_vss
        stripe_to m26 right $yA_vss
        foreach {name side} {m19 left m20 right m24 left m23 right} { stripe_to $name $side [expr {$yA_vdd + $rail/2.}] }

        # L on track 1: the pfets' link and M21's drain, to the gates of M24, M25 and M27
        vwire metal2 [sd m20 left] $tA1 $yL
        via1 [sd m20 left] $yL v
        via1 [sd m20 left] $tA1
        vwire metal2 [sd m21 right] [sd_via m21 right] $tA1
        via1 [sd m21 right] $tA1
        hwire metal1 [sd m20 left] [gx m24] $tA1 0.26
        mcon [gx m27] $tA1
        mcon [gx m24] $tA1
        # LB on track 0, the mirror
        vwire metal2 [sd m24 right] $tA0 $yLB
        via1 [sd m24 right] $yLB v
        via1 [sd m24 right] $tA0
        vwire metal2 [sd m25 left] [sd_via m25 left] $tA0
        via1 [sd m25 left] $tA0
        hwire metal1 [gx m20] [sd m24 right] $tA0 0.26
        mcon [gx m20] $tA0

        # buffer chains and the Q driver, on tracks 2 and 3
        hop m11 m13 $tA2
        hop m13 m19 $tA3
        hop m27 m29 $tA3
        hop m15 m17 $tA2
        hop m17 m23 $tA3

        # OA and OB come down beside their first inverters, through jogs of
        # equal length, inside the kick lanes
        set xoa 2.2
        set xob [expr {2*$axis - $xoa}]
        hwire metal1 $xoa [gx m11] $tA3 0.26
        via1 $xoa $tA3
        mcon [gx m11] $tA3
        hwire metal1 [gx m15] $xob $tA3 0.26
        via1 $xob $tA3
        mcon [gx m15] $tA3
        set yjog [expr {$yAp + 1.0}]

        tag Q metal2 $out(m29) [expr {[edge m30 bottom] + 0.5*[lindex $size(sa_q_n) 0]}]

        set yR1 [power_rail VDD $yA_vdd]

        # Tier B: StrongARM core, mirror-symmetric about the axis
        set yBp [expr {$yA_vdd + $rail + $rail_gap + max([lindex $size(sa_px) 0], [lindex $size(sa_reset) 0])}]
        set tB_oa [expr {$yBp + $ppad + 0.31}]
        set tB_ob [expr {$tB_oa + $track}]
        set yBn [expr {$tB_ob + 0.31 + $npad}]

        # The input devices are halves in ABBA order (A is M1, B is M2), each
        # 2s apart, with the tail halves at the ends of the row. M3 and M4 sit
        # below the inner halves, their sources in line with the halves'
        # outer stripes.
        set l_in [lindex $size(sa_in) 1]
        set w_in [expr {[lindex $size(sa_in) 0] / 2.}]
        set w_nx [lindex $size(sa_nx) 0]
        set s [expr {$l_in/2. + 0.47}]
        set d [expr {$s + $l_in/2. + 0.145 + [lindex $size(sa_nx) 1]/2. + 0.145}]
        set tail [expr {3*$s + $l_in/2. + 0.29 + 0.27 + [lindex $size(sa_tail) 1]/2. + 0.29}]
        set pitch 1.0

        # pfets (cross pair, output reset, internal reset) over M3 and M4;
        # left half first, outer and inner stripe sides
        foreach {mx mo md mn sign outer inner} {m5 m7 m9 m3 -1 left right m6 m8 m10 m4 1 right left} {
            fet $mx p sa_px    [expr {$axis + $sign*$d}] $yBp up
            fet $mo p sa_reset [expr {$axis + $sign*($d+$pitch)}] $yBp up
            fet $md p sa_reset [expr {$axis + $sign*($d+2*$pitch)}] $yBp up
            fet $mn n sa_nx    [expr {$axis + $sign*$d}] $yBn down
            strap $mx $mn
            stripe_to $mx $inner [expr {$yA_vdd + $rail/2.}]
            stripe_to $mo $outer [expr {$yA_vdd + $rail/2.}]
            stripe_to $md $outer [expr {$yA_vdd + $rail/2.}]
            set ylink($mx) [link $mx $outer $mo $inner]
        }

        # OA (left) and OB (right) cross to the other side's gates, and go on
        # down to tier A
        foreach {mx mn side ytrack gate xt} [list m5 m3 left $tB_oa m6 $xoa m6 m4 right $tB_ob m5 $xob] {
            set x [sd $mx $side]
            via1 $x $ylink($mx) v
            vwire metal2 $x $yjog [sd_via $mn $side 0.25]
            via1 $x $ytrack
            hwire metal1 $x [gx $gate] $ytrack 0.26
            mcon [gx $gate] $ytrack
            via2 $x $yjog
            hwire metal3 $x $xt $yjog 0.33
            via2 $xt $yjog
            vwire metal2 $xt $tA3 $yjog
        }

        # SAE bars on the reset gates, each side
        set xsae [expr {$d + 2*$pitch + 0.5}]
        foreach {mo sign} {m7 -1 m8 1} {
            set xe [expr {$axis + $sign*$xsae}]
            hwire metal1 $xe [gx $mo] [pad_y $mo] 0.23
            via1 $xe [pad_y $mo]
        }

        # Above M3 and M4: the SAE line, the DB, DA and TAIL bars, then the
        # row of the quad and the tail halves
        set ySAE [expr {$yBn + $w_nx + 0.35}]
        set ybar(DB) [expr {$ySAE + 0.7}]
        set ybar(DA) [expr {$ybar(DB) + 0.7}]
        set ybar(T) [expr {$ybar(DA) + 0.7}]
        set yQ [expr {$ybar(T) + 0.5}]
        foreach {name x} [list m1a [expr {$axis-3*$s}] m2a [expr {$axis-$s}] m2b [expr {$axis+$s}] m1b [expr {$axis+3*$s}]] {
            fet $name n sa_in $x [expr {$yQ + $w_in}] up 2
        }
        fet m0a n sa_tail [expr {$axis-$tail}] $yQ down 2
        fet m0b n sa_tail [expr {$axis+$tail}] $yQ down 2
        link m0a right m1a left
        link m1b right m0b left

        # The quad's stripes from the left are TAIL DA, TAIL DB, DB TAIL and
        # DA TAIL, and every one goes down to its bar, so that nothing of the
        # tail or the drains passes the input bars on top.
        foreach {name side net} {m1a left T m1a right DA m2a left T m2a right DB m2b left DB m2b right T m1b left DA m1b right T} {
            set x [sd $name $side]
            vwire metal2 $x $ybar($net) [sd_via $name $side]
            via2 $x $ybar($net)
        }
        # DA: M9, M3 and the drains of M1; DB the mirror. Both bars span the same length.
        vwire metal2 [sd m9 right] [sd_via m9 right] $ybar(DA)
        vwire metal2 [sd m10 left] [sd_via m10 left] $ybar(DB)
        via2 [sd m9 right] $ybar(DA)
        via2 [sd m10 left] $ybar(DB)
        vwire metal2 [sd m3 right] [sd_via m3 right 0.9] $ybar(DA)
        via2 [sd m3 right] $ybar(DA)
        vwire metal2 [sd m4 left] [sd_via m4 left 0.9] $ybar(DB)
        via2 [sd m4 left] $ybar(DB)
        hwire metal3 [sd m9 right] [sd m1b left] $ybar(DA) 0.33
        hwire metal3 [sd m1a right] [sd m10 left] $ybar(DB) 0.33
        hwire metal3 [sd m1a left] [sd m1b right] $ybar(T) 0.33

        # SAE: tail gates under the quad, joined to the reset bars on both sides
        set ysae [pad_y m0a]
        hwire metal1 [expr {$axis-$xsae}] [expr {$axis+$xsae}] $ysae 0.23
        foreach sign {-1 1} {
            set xe [expr {$axis + $sign*$xsae}]
            via1 $xe $ysae
            vwire metal2 $xe [pad_y m7] $ysae
            via2 $xe $ySAE
        }
        pin SAE metal3 0 [expr {$ySAE-0.165}] $W [expr {$ySAE+0.165}]

        # Each pad's metal spans both stripes of its half, so that every input
        # faces a tail stripe and a drain of its own side at the same
        # distance. SBLB joins the pads of the inner halves, SBL the outer
        # pads, raised in li over it.
        set ypad [pad_y m1a]
        set ysbl [expr {$ypad + 0.4}]
        foreach name {m1a m2a m2b m1b} {
            hwire metal1 [expr {[sd $name left]-0.115}] [expr {[sd $name right]+0.115}] $ypad 0.23
        }
        hwire metal1 [gx m2a] [gx m2b] $ypad 0.23
        foreach name {m1a m1b} {
            stub $name $ysbl
            mcon [gx $name] $ysbl
        }
        hwire metal1 [gx m1a] [gx m1b] $ysbl 0.23

        # Couplers of the margin block, beside the quad and mirrored about
        # the axis, each with its gate on its kick lane. Source and drain are
        # joined near the top.
        set wc [lindex $size(mg_couple) 0]
        foreach name {mca mcb} lane $kick_x {
            fet $name n mg_couple $lane [expr {$yQ + $w_in - $wc}] down
            set yjoin($name) [expr {[edge $name top] - 0.2}]
            hwire metal1 [sd $name left] [sd $name right] $yjoin($name) 0.23
            vwire metal2 $lane $tM_kick [pad_y $name]
            via1 $lane [pad_y $name]
        }

        # The rail keeps 0.7 um from the SBL bar, which faces SBLB on its
        # other side, so that the two inputs carry about the same load.
        set yR2 [expr {$ysbl + 0.115 + 0.7}]
        set yB_vss [power_rail VSS $yR2]
        stripe_to m0a left $yB_vss
        stripe_to m0b right $yB_vss

        # Tier D: the sense lines over the rails, read pass and sense
        # precharge, the read selects, bitline precharge, the write band and
        # the write pass
        set yD1 [expr {$yR2 + $rail + $rail_gap}]
        set yD_vdd1 [power_rail VDD $yD1]
        set yDrd [expr {$yD1 + $rail + $rail_gap + [lindex $size(read_pass) 0]}]
        lassign $bitline_x bl0 blb0 bl1 blb1

        # read pass, gate bars on top
        set sx [expr {[lindex $size(read_pass) 1]/2. + 0.145}]
        foreach c {0 1} bl [list $bl0 $bl1] blb [list $blb0 $blb1] {
            fet mr$c p read_pass [expr {$bl + $sx}] $yDrd up
            fet mr${c}b p read_pass [expr {$blb - $sx}] $yDrd up
            sd_via mr$c left
            sd_via mr${c}b right
            hwire metal1 [gx mr$c] [gx mr${c}b] [pad_y mr$c] 0.23
        }

        # sense precharge either side of the axis, sources inside and drains
        # in line with the inner halves of the quad
        set xps [expr {$axis - 0.52}]
        fet mps p sense_pre $xps $yDrd up
        fet mpsb p sense_pre [expr {2*$axis - $xps}] $yDrd up
        stripe_to mps right $yD_vdd1
        stripe_to mpsb left $yD_vdd1
        hwire metal1 [gx mps] [gx mpsb] [pad_y mps] 0.23
        set xsl [sd mps left]
        set xslb [sd mpsb right]

        # SBL on a line over the VDD rail, SBLB on one over the VSS rail. The
        # two lines are mirror images, and each input drops straight from its
        # precharge drain to its bar in the amplifier.
        foreach name {mr0 mr1} {
            set x [sd $name right]
            vwire metal2 $x $yD_vdd1 [sd_via $name right 0.15]
            via2 $x $yD_vdd1
        }
        foreach name {mr0b mr1b} {
            set x [sd $name left]
            vwire metal2 $x $yB_vss [sd_via $name left 0.15]
            via2 $x $yB_vss
        }
        vwire metal2 $xsl $ysbl [sd_via mps left]
        via2 $xsl $yD_vdd1
        via1 $xsl $ysbl
        vwire metal2 $xslb $ypad [sd_via mpsb right]
        via2 $xslb $yB_vss
        via1 $xslb $ypad
        foreach name {mca mcb} inner {right left} line [list $yD_vdd1 $yB_vss] {
            set x [sd $name $inner]
            via1 $x $yjoin($name) v
            vwire metal2 $x $yjoin($name) $line
            via2 $x $line
        }
        hwire metal3 [expr {[sd mca right]-0.2}] [expr {[sd mr1 right]+0.2}] $yD_vdd1 0.33
        hwire metal3 [expr {[sd mr0b left]-0.2}] [expr {[sd mcb left]+0.2}] $yB_vss 0.33
        tag SBL metal3 [sd mr0 right] $yD_vdd1
        tag SBLB metal3 [sd mr1b left] $yB_vss
        # Extraction couples facing metal3 edges up to 8 um apart. A VDD line
        # above the SBL line and a VSS line below the SBLB line keep the
        # select lines and the amplifier's bars from facing either input,
        # and they sit far enough out to add little load.
        set yshd [expr {$yD_vdd1 + 2.0}]
        set yshs [expr {$yB_vss - 1.9}]
        hwire metal3 0 $W $yshd 0.33
        via2 $vdd_x $yshd
        hwire metal3 0 $W $yshs 0.33
        via2 $vss_x $yshs

        # read selects over the gate bars, PRE_B above them
        set yl(RSEL1_B) [expr {[pad_y mr0] + 0.6}]
        set yl(RSEL0_B) [expr {$yl(RSEL1_B) + 0.7}]
        set ypre [expr {$yl(RSEL0_B) + 0.6}]
        foreach c {0 1} bl [list $bl0 $bl1] blb [list $blb0 $blb1] {
            set xr [expr {($bl + $blb)/2.}]
            via1 $xr [pad_y mr$c]
            vwire metal2 $xr [pad_y mr$c] $yl(RSEL${c}_B)
            via2 $xr $yl(RSEL${c}_B)
        }
        via1 $axis [pad_y mps]
        vwire metal2 $axis [pad_y mps] $ypre
        via1 $axis $ypre

        # precharge: pull-ups with drains on the bitlines, equaliser between them
        set yDpre [expr {$ypre + 0.32}]
        set yD2 [expr {$yDpre + max([lindex $size(pre_pull) 0], [lindex $size(pre_eq) 0]) + $rail_gap}]
        set yD_vdd2 [power_rail VDD $yD2]
        set sx [expr {[lindex $size(pre_pull) 1]/2. + 0.145}]
        foreach c {0 1} bl [list $bl0 $bl1] blb [list $blb0 $blb1] {
            fet pre${c}_mp1 p pre_pull [expr {$bl - $sx}] $yDpre down
            fet pre${c}_mp2 p pre_pull [expr {$blb + $sx}] $yDpre down
            fet pre${c}_mp3 p pre_eq [expr {($bl + $blb)/2.}] $yDpre down
            stripe_to pre${c}_mp1 left $yD_vdd2
            stripe_to pre${c}_mp2 right $yD_vdd2
            via1 $bl [link pre${c}_mp1 right pre${c}_mp3 left] v
            via1 $blb [link pre${c}_mp3 right pre${c}_mp2 left] v
        }
        pin PRE_B metal1 0 [expr {$ypre-0.115}] $W [expr {$ypre+0.115}]

        # write band and write pass, gate bars down to the select lines
        set band {WBLB WBL WSEL1 WSEL0}
        foreach net $band { set yl($net) [expr {$yD2 + $rail + 0.45 + 0.7*[lsearch $band $net]}] }
        set yDw [expr {$yl(WSEL0) + 0.55 + [lindex $size(write_pass) 0]}]
        set sx [expr {[lindex $size(write_pass) 1]/2. + 0.145}]
        foreach c {0 1} bl [list $bl0 $bl1] blb [list $blb0 $blb1] {
            fet mw$c n write_pass [expr {$bl + $sx}] $yDw up
            fet mw${c}b n write_pass [expr {$blb - $sx}] $yDw up
            sd_via mw$c left
            sd_via mw${c}b right
            foreach name [list mw$c mw${c}b] side {right left} net {WBL WBLB} {
                vwire metal2 [sd $name $side] $yl($net) [sd_via $name $side]
                via2 [sd $name $side] $yl($net)
            }
            hwire metal1 [gx mw$c] [gx mw${c}b] [pad_y mw$c] 0.23
            set xw [expr {($bl + $blb)/2.}]
            via1 $xw [pad_y mw$c]
            vwire metal2 $xw $yl(WSEL${c}) [pad_y mw$c]
            via2 $xw $yl(WSEL${c})
        }
        lassign $write_x lane_wbl lane_wblb
        hwire metal3 [expr {$lane_wbl-0.22}] [expr {[sd mw1 right]+0.2}] $yl(WBL) 0.33
        hwire metal3 [expr {[sd mw0b left]-0.2}] [expr {$lane_wblb+0.22}] $yl(WBLB) 0.33
        foreach x $write_x net {WBL WBLB} {
            via3 $x $yl($net)
            vwire metal4 $x $yC_vdd $yl($net) 0.3
        }
        foreach net {RSEL0_B RSEL1_B WSEL0 WSEL1} {
            pin $net metal3 0 [expr {$yl($net)-0.165}] $W [expr {$yl($net)+0.165}]
        }

        # array: 16 rows of access devices at the row pitch, cores left schematic
        set y0 [expr {$yDw + $npad + 0.4 + [lindex $size(access) 0]}]
        set sx [expr {[lindex $size(access) 1]/2. + 0.145}]
        for {set r 0} {$r < $rows} {incr r} {
            set yr [expr {$y0 + $r*$row_pitch}]
            foreach c {0 1} bl [list $bl0 $bl1] blb [list $blb0 $blb1] {
                fet ma${r}_$c n access [expr {$bl + $sx}] $yr up
                fet mb${r}_$c n access [expr {$blb - $sx}] $yr up
                sd_via ma${r}_$c left
                sd_via mb${r}_$c right
                foreach name [list ma${r}_$c mb${r}_$c] side {right left} net [list CQ${r}_$c CQB${r}_$c] {
                    pin $net metal1 [expr {[sd $name $side]-0.115}] [edge $name bottom] [expr {[sd $name $side]+0.115}] [edge $name top]
                }
            }
            pin WL$r metal1 0 [expr {[pad_y ma${r}_0]-0.115}] $W [expr {[pad_y ma${r}_0]+0.115}]
        }
        set ytop [expr {$y0 + ($rows-1)*$row_pitch + $npad + 0.8}]
        foreach x $bitline_x net {BL0 BLB0 BL1 BLB1} {
            vwire metal2 $x [yc mr0] [expr {$ytop + 0.5}]
            pin $net metal2 [expr {$x-0.07}] $ytop [expr {$x+0.07}] [expr {$ytop+0.5}]
        }

        # shields with substrate taps under them, and a VSS bar over the array
        set ybar_top [expr {$ytop + 1.0}]
        hwire metal1 0 $W $ybar_top $rail
        tap_strip p 0.13 [expr {$W-0.13}] $ybar_top
        set ytap [expr {$yDw - [lindex $size(write_pass) 0]}]
        foreach x $shield_x {
            vwire metal2 $x [expr {$x == $vss_x ? 0 : $ytap - 0.3}] [expr {$ybar_top + 0.2}] 0.33
            via1 $x $ybar_top
            vwire psubdiff $x $ytap [expr {$ybar_top - 0.17}] 0.34
            vwire psubdiffcont $x [expr {$ytap + 0.15}] [expr {$ybar_top - 0.35}] 0.17
            vwire locali $x [expr {$ytap + 0.07}] $ybar_top 0.17
            for {set r 0} {$r < $rows} {incr r} {
                set yv [expr {$y0 + $r*$row_pitch + 1.33}]
                cbox viali $x $yv 0.17 0.17
                cbox via1 $x $yv 0.26 0.26
                cbox metal1 $x $yv 0.32 0.5
                cbox metal2 $x $yv 0.26 0.32
            }
        }
        # the left shield runs down to every VSS rail, a strap on the right joins the VDD rails
        foreach y [list $yC_vss $yM_vss $yA_vss $yB_vss] { via1 $vss_x $y v }
        vwire metal2 $vdd_x $yC_vdd $yD_vdd2 0.33
        foreach y [list $yC_vdd $yM_vdd $yR1 $yD_vdd1 $yD_vdd2] { via1 $vdd_x $y v }
        pin VSS metal1 0 $yRC 0.2 [expr {$yRC + $rail}]
        pin VDD metal1 0 $yR3 0.2 [expr {$yR3 + $rail}]

        # n-wells: tier C, tier M, tiers A and B, tier D
        rect nwell 0 [expr {$yCp - 0.5}] $W [expr {$yR3 + $rail + 0.15}]
        rect nwell 0 [expr {$yMp - 0.5}] $W [expr {$yRM + $rail + 0.15}]
        rect nwell 0 [expr {$yAp - 0.5}] $W [expr {$yBp + 0.6}]
        rect nwell 0 [expr {$yD1 - 0.15}] $W [expr {$yD2 + $rail + 0.15}]

        writeall force
        gds write bitslice
    }
}

if {[catch build err]} {
    puts stderr "bitslice.tcl: $err"
    exit 1
}
quit -noprompt

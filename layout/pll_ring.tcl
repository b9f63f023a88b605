# pll_ring drawn from the kit's device generators, run by "make layout"

set out build/layout/pll_ring.magic.gds
drc off
cellname rename (UNNAMED) pll_ring
load pll_ring

# painting
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y half} {
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via is drawn as a 0.2 um cut box inside 0.3 um pads, so every metal encloses it by 0.05 um.
proc v {low x y {half 0.15}} {
    set high [expr {$low + 1}]
    pad metal$low $x $y $half
    pad metal$high $x $y $half
    pad via$low $x $y 0.1
}

# stacks of vias from metal a up to metal b
proc stack {a b x y} {
    for {set layer $a} {$layer < $b} {incr layer} {
        if {$layer == 5} {
            pad metal5 $x $y 0.4
            pad metal6 $x $y 0.85
            pad via5 $x $y 0.31
        } else {
            v $layer $x $y
        }
    }
}

proc h {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    r $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vt {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    r $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# devices
# The generator places a device by its bounding box, so it is moved afterwards to centre its origin on x y.
proc place {name generator x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

set devices [dict create]

proc mos {name kind x y w l nf args} {
    global devices
    set generator [expr {$kind eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    # gates are joined on metal1 only, because the generator's metal2 gate bar sits 0.15 um from the contacts
    set extra [expr {$nf > 1 ? {conn_gates 1} : {}}]
    place $name $generator $x $y w $w l $l nf $nf viagate 0 {*}$extra {*}$args
    dict set devices $name [list $x $y $w $l $nf]
}

proc contact_x {name index} {
    global devices
    lassign [dict get $devices $name] x y w l nf
    return [expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}]
}

# Drains sit on the even contacts and sources on the odd ones. Each side gets a metal3 strap over its
# own contacts, drains above the device centre and sources below, stretched to reach the x given.
proc strap {name side reach} {
    global devices
    lassign [dict get $devices $name] x y w l nf
    if {$w < 0.8} {
        # narrow single fingers leave through a short metal2 tab, outwards and clear of the gate pad
        set index [expr {$side eq "d" ? 0 : 1}]
        set cx [contact_x $name $index]
        set tx [expr {$side eq "d" ? $cx - 0.35 : $cx + 0.35}]
        r metal2 [expr {min($cx - 0.1, $tx - 0.15)}] [expr {$y - 0.15}] [expr {max($cx + 0.1, $tx + 0.15)}] [expr {$y + 0.15}]
        # the contact's own metal1 is below the minimum area
        set mx [expr {$side eq "d" ? $cx - 0.5 : $cx + 0.5}]
        r metal1 [expr {min($cx + 0.15, $mx)}] [expr {$y - 0.105}] [expr {max($cx - 0.15, $mx)}] [expr {$y + 0.105}]
        v 2 $tx $y
        h metal3 $y $tx $reach
        return $y
    }
    set offset [expr {$w < 1.5 ? 0.27 : $w / 4.0}]
    set width [expr {$w < 1.5 ? 0.24 : 0.3}]
    set sy [expr {$side eq "d" ? $y + $offset : $y - $offset}]
    set column [expr {min($offset + 0.2, $w / 2.0 - 0.08)}]
    set first [expr {$side eq "d" ? 0 : 1}]
    set xs {}
    for {set index $first} {$index <= $nf} {incr index 2} {
        set cx [contact_x $name $index]
        lappend xs $cx
        r metal2 [expr {$cx - 0.1}] [expr {$y - $column}] [expr {$cx + 0.1}] [expr {$y + $column}]
        r metal2 [expr {$cx - 0.1}] [expr {$sy - 0.15}] [expr {$cx + 0.1}] [expr {$sy + 0.15}]
        r metal3 [expr {$cx - 0.15}] [expr {$sy - $width / 2.0}] [expr {$cx + 0.15}] [expr {$sy + $width / 2.0}]
        pad via2 $cx $sy 0.1
    }
    set low [expr {min([lindex $xs 0], $reach)}]
    set high [expr {max([lindex $xs end], $reach, $low + 0.4)}]
    h metal3 $sy $low $high $width
    return $sy
}

# Gate riser on metal2, up or down to the y given. The poly contacts carry only 0.16 um of metal1, so
# the via gets its own metal1 pad: over the middle finger where the contacts are far enough apart, and
# past the left end of the gate bar for short gates.
proc gate {name to {end left}} {
    global devices
    lassign [dict get $devices $name] x y w l nf
    set sign [expr {$to > $y ? 1 : -1}]
    set start [expr {$y + $sign * ($w / 2.0 + 0.22)}]
    if {$l < 0.4} {
        set direction [expr {$end eq "left" ? -1 : 1}]
        set first [contact_x $name [expr {$end eq "left" ? 0 : $nf}]]
        set gx [expr {$first + $direction * 0.5}]
        r metal1 $gx [expr {$start - 0.08}] [expr {$first - $direction * ($l + 0.38) / 2.0}] [expr {$start + 0.08}]
    } else {
        set gx [expr {$x + (floor($nf / 2.0) + 0.5 - $nf / 2.0) * ($l + 0.38)}]
    }
    pad metal1 $gx $start 0.15
    pad via1 $gx $start 0.1
    vt metal2 $gx [expr {$start - $sign * 0.045}] $to 0.2
    v 2 $gx $to
    return $gx
}

# substrate and well ties, tied up to metal3 every 4 um
proc tap {kind x1 x2 y {xs {}}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    r $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    r $cut [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    r metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    if {$xs eq {}} {
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 4.0}]} {lappend xs $x}
    }
    foreach x $xs {
        v 1 $x $y 0.2
        v 2 $x $y 0.2
    }
}

# floorplan
set stage_width 35.0
set left 78.0
set right [expr {$left + 4 * $stage_width}]
set rail_vss 0.6
set tail_rows {5.0 12.0 19.0}
set tail_gates {8.1 15.1 22.1}
set pair_y 27.0
set track0 31.5
set track_pitch 1.2
set load_y 45.8
set rail_vdd 50.8
set rail_bank 53.3
set switch_y 56.3
set band_lines {58.4 58.9 59.4 59.9}
set keeper_y 61.4
set rail_keep 63.4
set phase_stack [expr {$rail_keep - 0.6}]
set cap_y 65.8

proc track {phase} {
    global track0 track_pitch
    return [expr {$track0 + $track_pitch * $phase}]
}

# rails and lines across the whole block
tap p 0.5 [expr {$right - 0.5}] $rail_vss
h metal3 $rail_vss 0.5 [expr {$right - 0.5}] 0.8
tap p 0.5 [expr {$right - 0.5}] $rail_bank
h metal3 $rail_bank 0.5 [expr {$right - 0.5}] 0.8
h metal3 $rail_vdd 0.5 [expr {$right - 0.5}] 0.8
r nwell 0.5 [expr {$keeper_y - 1.0}] [expr {$right - 0.5}] [expr {$rail_keep + 0.8}]
set keeper_taps {}
for {set x 2.0} {$x < $left - 1.0} {set x [expr {$x + 4.0}]} {lappend keeper_taps $x}
for {set column 0} {$column < 8} {incr column} {
    set x0 [expr {$left + $column * $stage_width / 2.0}]
    lappend keeper_taps [expr {$x0 + 0.6}] [expr {$x0 + 16.9}]
}
tap n 1.0 [expr {$right - 1.0}] $rail_keep $keeper_taps
h metal3 $rail_keep 0.5 [expr {$right - 0.5}] 0.8
foreach line $band_lines {
    h metal3 $line 0.5 [expr {$right - 0.5}] 0.25
}

# phase tracks with vss shields between and outside them, so that every phase sees the same wire
for {set phase 0} {$phase < 8} {incr phase} {
    h metal3 [track $phase] [expr {$left - 0.5}] [expr {$right - 0.2}]
}
set shield_x [expr {$left - 1.2}]
for {set shield 0} {$shield <= 8} {incr shield} {
    set y [expr {[track $shield] - $track_pitch / 2.0}]
    h metal3 $y [expr {$shield_x - 0.2}] [expr {$right - 0.2}]
    v 3 $shield_x $y
}
vt metal4 $shield_x $rail_vss [expr {[track 8] - $track_pitch / 2.0}]
v 3 $shield_x $rail_vss

# substrate tie under the pairs, which sit more than 20 um from the rails
set pair_tie [expr {$pair_y - 3.6}]
tap p [expr {$left - 1.5}] [expr {$right - 0.5}] $pair_tie
h metal3 $pair_tie [expr {$left - 1.5}] [expr {$right - 0.5}] 0.4
v 3 $shield_x $pair_tie

# tail gate lines
foreach y [lrange $tail_gates 0 1] {
    h metal3 $y [expr {$left - 3.5}] [expr {$right - 0.5}]
}
h metal3 [lindex $tail_gates 2] [expr {$left - 2.5}] [expr {$right - 0.5}]

# stage k drives ph(k) on its left half and ph(k+4) on its right half
proc stage {k} {
    global stage_width left rail_vss tail_rows tail_gates pair_y load_y rail_vdd phase_stack
    set x0 [expr {$left + $k * $stage_width}]
    set mid [expr {$x0 + $stage_width / 2.0}]
    set a $k
    set b [expr {$k + 4}]

    # tails
    mos xmts${k}_0 n $mid [lindex $tail_rows 0] 5 0.5 26
    mos xmts${k}_1 n $mid [lindex $tail_rows 1] 5 0.5 26
    mos xmtf$k n $mid [lindex $tail_rows 2] 5 0.5 12
    foreach name [list xmts${k}_0 xmts${k}_1 xmtf$k] line $tail_gates {
        gate $name $line
    }
    set tails [list [strap xmts${k}_0 d $mid] [strap xmts${k}_1 d $mid]]
    set tailf [strap xmtf$k d $mid]
    set sinks [list [strap xmts${k}_0 s $mid] [strap xmts${k}_1 s $mid] [strap xmtf$k s $mid]]

    # tail sources down to the rail
    foreach dx {-8.5 8.5} {
        set x [expr {$mid + $dx}]
        vt metal4 $x $rail_vss [lindex $sinks 1]
        foreach sy [list $rail_vss {*}[lrange $sinks 0 1]] {v 3 $x $sy}
    }
    vt metal4 $mid $rail_vss [lindex $sinks 2]
    foreach sy [list $rail_vss {*}$sinks] {v 3 $mid $sy}

    # pairs, slow on the outside and fast inside
    set pairs [list \
        [list xms${k}a [expr {$x0 + 6.0}] 12 $a [expr {($k + 3) % 8}] tails] \
        [list xmf${k}a [expr {$x0 + 13.5}] 4 $a [expr {($k + 2) % 8}] tailf] \
        [list xmf${k}b [expr {$x0 + 21.5}] 4 $b [expr {($k + 6) % 8}] tailf] \
        [list xms${k}b [expr {$x0 + 29.0}] 12 $b [expr {($k + 7) % 8}] tails]]
    foreach device $pairs {
        lassign $device name x nf out in tail
        mos $name n $x $pair_y 4 0.2 $nf
        set gx [gate $name [expr {$pair_y + 2.67}]]
        h metal3 [expr {$pair_y + 2.67}] $gx [expr {$x - 1.0}]
        v 3 [expr {$x - 1.0}] [expr {$pair_y + 2.67}]
        vt metal4 [expr {$x - 1.0}] [expr {$pair_y + 2.67}] [track $in]
        v 3 [expr {$x - 1.0}] [track $in]
        set dy [strap $name d $x]
        v 3 $x $dy
        vt metal4 $x $dy [track $out]
        v 3 $x [track $out]
        if {$tail eq "tails"} {
            set tx [expr {$x < $mid ? $x + 0.5 : $x - 0.5}]
            set sy [strap $name s $tx]
            vt metal4 $tx $sy [lindex $tails 0]
            foreach y [list $sy {*}$tails] {v 3 $tx $y}
        } else {
            set sy [strap $name s $x]
            vt metal4 $x $sy $tailf
            foreach y [list $sy $tailf] {v 3 $x $y}
        }
    }

    # loads and the phase drops to the banks
    foreach phase [list $a $b] x [list [expr {$x0 + 7.5}] [expr {$x0 + 25.0}]] {
        place xrl$phase sg13g2::rppd $x $load_y w 2 l 6.2 bar 0 guard 0
        set low [expr {$load_y - 3.36}]
        set high [expr {$load_y + 3.36}]
        v 2 $x $low 0.2
        v 3 $x $low 0.2
        v 2 [expr {$x + 0.6}] $high
        vt metal3 [expr {$x + 0.6}] $high $rail_vdd
        vt metal4 $x [track $phase] $phase_stack
        v 3 $x [track $phase]
        bank $phase [expr {$phase == $a ? $x0 : $mid}]
    }
}

# band bank of one phase in a 17.5 um column
proc bank {phase x0} {
    global rail_bank switch_y band_lines keeper_y rail_keep cap_y phase_stack
    set switches [list \
        [list 1 1.5 3.0 2] \
        [list 2 5.3 2.5 4] \
        [list 0 9.6 2.0 2] \
        [list 3 13.4 2.5 8]]
    foreach item $switches {
        lassign $item bit dx w nf
        set x [expr {$x0 + $dx}]
        mos xsw${bit}_$phase n $x $switch_y $w 0.13 $nf
        # the b3 switch takes its gate at the right end, clear of the b0 keeper's riser
        gate xsw${bit}_$phase [lindex $band_lines $bit] [expr {$bit == 3 ? "right" : "left"}]
        set sy [strap xsw${bit}_$phase s $x]
        vt metal4 $x $rail_bank $sy
        v 3 $x $sy
        v 3 $x $rail_bank
        set dy [strap xsw${bit}_$phase d $x]
        v 3 $x $dy

        # keeper with its drain contact over the bank line
        set kx [expr {$x + 1.19}]
        mos xkp${bit}_$phase p $kx $keeper_y 0.3 2 1
        gate xkp${bit}_$phase [lindex $band_lines $bit]
        strap xkp${bit}_$phase d $x
        v 3 $x $keeper_y
        set sx [expr {[contact_x xkp${bit}_$phase 1] + 0.35}]
        r metal2 [expr {$sx - 0.45}] [expr {$keeper_y - 0.15}] [expr {$sx + 0.1}] [expr {$keeper_y + 0.15}]
        r metal1 [expr {$sx - 0.5}] [expr {$keeper_y - 0.105}] [expr {$sx + 0.15}] [expr {$keeper_y + 0.105}]
        vt metal2 $sx $keeper_y $rail_keep 0.2
        v 2 $sx $rail_keep
    }

    # capacitors by plate centre and size
    # The fixed capacitor keeps its right edge under the phase strip and its lower edge on the metal5 strap to the lower b0 capacitor, so a resize must move its centre as well.
    set caps [list \
        [list xcb3_$phase 8.75 [expr {$cap_y + 7.6}] 14 14] \
        [list xcb2_$phase 8.75 [expr {$cap_y + 19.9}] 14 7] \
        [list xcb1_$phase 4.3 [expr {$cap_y + 28.7}] 7 7] \
        [list xcb0a_$phase 13.0 [expr {$cap_y + 28.7}] 7 7] \
        [list xcb0b_$phase 4.3 [expr {$cap_y + 37.5}] 7 7] \
        [list xcfix_$phase 10.0 [expr {$cap_y + 47.8}] 10 10]]
    foreach item $caps {
        lassign $item name dx y w l
        place $name sg13g2::cap_cmim [expr {$x0 + $dx}] $y w $w l $l
    }

    # bottom plates down to the switches
    foreach item [list {3 13.4 0.0} {2 5.3 15.8} {1 1.5 24.6} {0 9.6 24.6}] {
        lassign $item bit dx base
        set x [expr {$x0 + $dx}]
        set y [expr {$cap_y + $base + 0.3}]
        vt metal4 $x [expr {$switch_y + 0.5}] $y
        v 4 $x $y
    }

    # tops of the phase capacitors on one topmetal1 strip
    set px [expr {$x0 + 7.5}]
    stack 4 6 $px $phase_stack
    r metal6 [expr {$px - 0.85}] [expr {$phase_stack - 0.85}] [expr {$x0 + 15.0}] [expr {$phase_stack + 0.85}]
    r metal6 [expr {$x0 + 13.0}] [expr {$phase_stack - 0.85}] [expr {$x0 + 15.0}] [expr {$cap_y + 52.0}]
    r metal6 [expr {$x0 + 3.0}] [expr {$cap_y + 27.85}] [expr {$x0 + 15.0}] [expr {$cap_y + 29.55}]

    # top of the lower b0 capacitor to the upper one's bottom plate
    set bx [expr {$x0 + 9.6}]
    set by [expr {$cap_y + 37.5}]
    vt metal4 $bx [expr {$cap_y + 24.9}] $by
    stack 4 6 $bx $by
    r metal6 [expr {$x0 + 6.0}] [expr {$by - 0.85}] [expr {$bx + 0.85}] [expr {$by + 0.85}]

    # vss plates, the lower b0 capacitor and the fixed one joined on metal5
    set gx [expr {$x0 + 3.5}]
    set gy [expr {$cap_y + 33.7}]
    vt metal4 $gx $rail_bank $gy
    v 3 $gx $rail_bank
    v 4 $gx $gy
    r metal5 [expr {$x0 + 1.0}] [expr {$cap_y + 41.4}] [expr {$x0 + 5.0}] [expr {$cap_y + 42.4}]
}

for {set k 0} {$k < 4} {incr k} {
    stage $k
}

# supplies joined between the banks of each stage
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$left + $k * $stage_width + ($k < 4 ? $stage_width / 2.0 : -0.8)}]
    vt metal4 $x $rail_vdd $rail_keep
    v 3 $x $rail_vdd
    v 3 $x $rail_keep
}

# bias
# Every bias pin drops a metal4 line to its net's metal3 line in the channel between the nmos and pmos rows.
set channel {ibias vcp vcn sp sn rf rs pref fast slow dp dn}
set nmos_y 6.0
set pmos_y 29.5
set ntap_y 33.0
set upper_y 41.0
set reach [dict create]
set drops {}
set clashes 0

proc line {net} {
    global channel
    return [expr {12.0 + 0.8 * [lsearch $channel $net]}]
}

proc drop {net x from} {
    global reach drops rail_vss rail_vdd ntap_y clashes
    switch $net {
        vss {set y $rail_vss}
        vdd {set y $ntap_y}
        default {set y [line $net]; dict lappend reach $net $x}
    }
    foreach other $drops {
        lassign $other onet ox low high
        if {($onet ne $net || abs($ox - $x) > 0.01) && abs($ox - $x) < 0.55 && min($from, $y) < $high + 0.5 && max($from, $y) > $low - 0.5} {
            puts "drop clash: $net at $x"
            incr clashes
        }
    }
    lappend drops [list $net $x [expr {min($from, $y)}] [expr {max($from, $y)}]]
    vt metal4 $x $from $y
    v 3 $x $from
    v 3 $x $y
}

# name x w l nf drain gate source
set bias_nmos {
    {xmref 8.0 1 0.5 16 ibias ibias vss}
    {xmpsink 25.0 1 0.5 16 pref ibias vss}
    {xmvp 37.0 2 1 4 dp vcp sp}
    {xmvn 44.0 2 1 4 dn vcn sn}
    {xmsubf 51.0 2 1 4 fast vcn rf}
    {xmsubs 58.0 2 1 4 slow vcp rs}
    {xmfast 68.0 2.5 0.5 12 fast fast vss}
}
set bias_pmos {
    {xmpref 4.0 4 0.5 4 pref pref vdd}
    {xmfixf 10.0 4 0.5 3 fast pref vdd}
    {xmfixs 19.0 4 0.5 13 slow pref vdd}
    {xmdp 31.0 2 0.5 4 dp dp vdd}
    {xmdn 37.0 2 0.5 4 dn dn vdd}
    {xmaddf 43.0 2 0.5 4 fast dp vdd}
    {xmadds 49.0 2 0.5 4 slow dn vdd}
}

foreach device $bias_nmos {
    lassign $device name x w l nf drain gate source
    mos $name n $x $nmos_y $w $l $nf
    set top [expr {$nmos_y + $w / 2.0 + 0.67}]
    set gx [gate $name $top]
    h metal3 $top $gx [expr {$x - 1.0}]
    drop $gate [expr {$x - 1.0}] $top
    drop $drain $x [strap $name d $x]
    drop $source [expr {$x + 1.0}] [strap $name s [expr {$x + 1.0}]]
}

r nwell 0.5 [expr {$pmos_y - 3.0}] 56.0 [expr {$ntap_y + 0.8}]
tap n 1.2 55.3 $ntap_y
h metal3 $ntap_y 1.0 55.5 0.8
foreach device $bias_pmos {
    lassign $device name x w l nf drain gate source
    mos $name p $x $pmos_y $w $l $nf {*}[lrange $device 8 end]
    set bottom [expr {$pmos_y - $w / 2.0 - 0.67}]
    set gx [gate $name $bottom]
    h metal3 $bottom $gx [expr {$x - 1.0}]
    drop $gate [expr {$x - 1.0}] $bottom
    drop $drain $x [strap $name d $x]
    drop $source [expr {$x + 1.0}] [strap $name s [expr {$x + 1.0}]]
}

# slow diode above the n-well, its source up to the bank's vss rail
mos xmslow n 26.0 $upper_y 2.5 0.5 52
set top [expr {$upper_y + 1.25 + 0.67}]
set gx [gate xmslow $top]
h metal3 $top $gx 25.0
drop slow 25.0 $top
drop slow 26.0 [strap xmslow d 26.0]
set sy [strap xmslow s 27.0]
vt metal4 27.0 $sy $rail_bank
v 3 27.0 $sy
v 3 27.0 $rail_bank

# degeneration resistors above the banks' rails, vss at the top
set resistor_low [expr {$cap_y + 3.0}]
set top_vss [expr {$resistor_low + 16.5}]
foreach item {{xrvp 61.0 1 13.7 sp} {xrvn 62.9 1 13.7 sn} {xrsubf 64.8 1 13.7 rf} {xrsubs 69.5 1 13.7 rs}} {
    lassign $item name x w l net
    set y [expr {$resistor_low + $l / 2.0 + 0.26}]
    place $name sg13g2::rppd $x $y w $w l $l bar 0 guard 0
    set high [expr {$y + $l / 2.0 + 0.26}]
    v 2 $x $resistor_low 0.2
    drop $net $x $resistor_low
    v 2 $x $high 0.2
    v 3 $x $high 0.2
    vt metal4 $x $high $top_vss
    v 3 $x $top_vss
}
h metal3 $top_vss 61.0 73.5
vt metal4 73.5 $rail_bank $top_vss
v 3 73.5 $rail_bank
v 3 73.5 $top_vss

# channel lines, the ports reaching the left edge
dict for {net xs} $reach {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$net in {ibias vcp vcn}} {set low 0.6}
    if {$net eq "slow"} {set high [expr {$left - 3.0}]}
    if {$net eq "fast"} {set high [expr {$left - 2.0}]}
    h metal3 [line $net] $low $high
}

# bias currents into the stage tails
set sx [expr {$left - 3.0}]
vt metal4 $sx [lindex $tail_gates 0] [expr {max([lindex $tail_gates 1], [line slow])}]
foreach y [list [lindex $tail_gates 0] [line slow] [lindex $tail_gates 1]] {v 3 $sx $y}
set fx [expr {$left - 2.0}]
vt metal4 $fx [line fast] [lindex $tail_gates 2]
foreach y [list [line fast] [lindex $tail_gates 2]] {v 3 $fx $y}

# supplies of the bias rows
vt metal4 1.5 $ntap_y $rail_vdd
v 3 1.5 $ntap_y
v 3 1.5 $rail_vdd
vt metal4 0.9 $rail_vss $rail_bank
v 3 0.9 $rail_vss
v 3 0.9 $rail_bank

# ports
foreach net {ibias vcp vcn} {port_label $net metal3 0.8 [line $net]}
foreach net {b0 b1 b2 b3} y $band_lines {port_label $net metal3 0.8 $y}
port_label vdd metal3 0.8 $rail_vdd
port_label vss metal3 0.8 $rail_vss
for {set phase 0} {$phase < 8} {incr phase} {
    port_label ph$phase metal3 [expr {$right - 0.4}] [track $phase]
}

if {$clashes > 0} {
    puts "pll_ring: $clashes metal4 drops too close, no GDS written"
    quit -noprompt
}
select top cell
puts "pll_ring bounds [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt

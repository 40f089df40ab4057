# First integrator int1: OTA, CMFB, switches, short-mux logic and capacitor array.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# writes build/layout/int1.gds; coordinates below are in nm.

# ---- SIZES (cells/ota.sch, cells/cmfb.sch, cells/sw_boot.sch, cells/sw_n.sch) ----
set ota_rz_l 4600         ;# RZ1, RZ2 rppd length, w = 1 um
set ota_cc 16000          ;# CC1, CC2 cap_cmim side
set cmfb_cc 10000         ;# CMFB sense capacitors
set cmfb_cs 7000          ;# CMFB switched capacitors
set boot_c 10000          ;# sw_boot bootstrap capacitor

# ---- LADDER UNITS (spice/ladder_caps.spice, units a side) ----
set unit 3000             ;# ladder unit side
set n_cin1 29
set n_cf1 127
set n_c21 37
set n_cd1 26
set n_cb31 12
set rows 12               ;# ladder units a column

# ---- DRAWING ----
proc um {v} { format %.3fum [expr {$v / 1000.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc sq {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# A metal2 stub rises from (x, y) to the net's track in the channel; a metal4 stub
# falls from a capacitor terminal at (x, y).
set pins {}
set cpins {}
proc pin {net x y} { lappend ::pins [list $net $x $y] }
proc cpin {net x y} { lappend ::cpins [list $net $x $y] }

proc via1pad {net x y} {
    sq m1 $x $y 150
    sq via1 $x $y 100
    pin $net $x [expr {$y - 150}]
}

# One MOS diffusion with vertical fingers. strips: nets of the nf + 1 source/drain
# strips; gates: t or b for each finger, tied to the top bar (gt) or the bottom bar (gb).
proc mos {type x0 wf l strips gates gt {gb ""}} {
    set nf [llength $gates]
    set p [expr {380 + $l}]
    set xr [expr {$x0 + $nf * $p + 380}]
    if {$type eq "n"} { set diff ndiff; set dc ndiffc } else { set diff pdiff; set dc pdiffc }
    rect $diff $x0 0 $xr $wf
    set tx {}; set bx {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + 380 + $k * $p}]
        if {[lindex $gates $k] eq "t"} {
            rect poly $gx -180 [expr {$gx + $l}] [expr {$wf + 700}]
            lappend tx $gx
        } else {
            rect poly $gx -700 [expr {$gx + $l}] [expr {$wf + 180}]
            lappend bx $gx
        }
    }
    # dummy poly at both ends, on the field
    rect poly [expr {$x0 - 200 - $l}] -220 [expr {$x0 - 200}] [expr {$wf + 220}]
    rect poly [expr {$xr + 200}] -220 [expr {$xr + 200 + $l}] [expr {$wf + 220}]
    if {[llength $tx]} {
        rect poly [expr {$x0 - 600}] [expr {$wf + 400}] [expr {[lindex $tx end] + $l}] [expr {$wf + 700}]
        sq pc [expr {$x0 - 450}] [expr {$wf + 550}] 80
        via1pad $gt [expr {$x0 - 450}] [expr {$wf + 550}]
    }
    if {[llength $bx]} {
        rect poly [lindex $bx 0] -700 [expr {$xr + 600}] -400
        sq pc [expr {$xr + 450}] -550 80
        via1pad $gb [expr {$xr + 450}] -550
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x0 + 190 + $k * $p}]
        rect $dc [expr {$cx - 80}] 70 [expr {$cx + 80}] [expr {$wf - 70}]
        set e [expr {$wf < 500 ? 40 : 0}]
        rect m1 [expr {$cx - 150}] [expr {20 - $e}] [expr {$cx + 150}] [expr {$wf - 20 + $e}]
        rect via1 [expr {$cx - 100}] [expr {$wf - 250}] [expr {$cx + 100}] [expr {$wf - 50}]
        pin [lindex $strips $k] $cx [expr {$wf - 300}]
    }
    return $xr
}

# Devices of one well or substrate region, left to right from ::x, with a body tap
# below them. A device: {wf l strips gates gt gb}.
set x 0
proc group {type bulk devices} {
    set x0 [expr {$::x + 1900}]
    set x $x0
    set top 0
    foreach d $devices next [lrange $devices 1 end] {
        lassign $d wf l strips gates gt gb
        set xr [mos $type $x $wf $l $strips $gates $gt $gb]
        set top [expr {max($top, $wf + 1000)}]
        set lnext [expr {[llength $next] ? [lindex $next 1] : 0}]
        set x [expr {$xr + max(1400, 1000 + $l, 600 + $l + $lnext)}]
    }
    set t1 [expr {$x0 - 1500}]
    set t2 [expr {$x - 800}]
    if {$type eq "n"} { set sd psd; set sdc psc } else { set sd nsd; set sdc nsc }
    rect $sd $t1 -1500 $t2 -1000
    rect $sdc [expr {$t1 + 70}] -1430 [expr {$t2 - 70}] -1070
    rect m1 [expr {$t1 + 20}] -1480 [expr {$t2 - 20}] -1020
    sq via1 [expr {$t1 + 250}] -1250 100
    pin $bulk [expr {$t1 + 250}] -1400
    if {$type eq "p"} { rect nwell [expr {$t1 - 400}] -1900 [expr {$x - 400}] $top }
    set ::rowtop [expr {max($::rowtop, $top)}]
    set ::x [expr {$x - 400 + 1000}]
}
set rowtop 4200

# Single-gate device: nf fingers, strips alternate source and drain.
proc fet {w l nf d g s} {
    set strips {}; set gates {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $d : $s}] }
    for {set k 0} {$k < $nf} {incr k} { lappend gates t }
    list [expr {$w / $nf}] $l $strips $gates $g ""
}

# Two devices with a common source, fingers ABBA ... ABBA, so both centroids sit at
# the middle. ga, gb: gates of A and B.
proc pair {w l nf da db ga gb s} {
    set n [expr {2 * $nf}]
    set pattern {}
    for {set k 0} {$k < $n} {incr k} { lappend pattern [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}] }
    set strips {}
    set gates {}
    lappend strips $da
    for {set k 0} {$k < $n} {incr k} {
        set f [lindex $pattern $k]
        lappend gates [expr {$f eq "A" ? "t" : ($ga eq $gb ? "t" : "b")}]
        if {$k % 2 == 0} { lappend strips $s } else { lappend strips [expr {$f eq "A" ? $da : $db}] }
    }
    list [expr {$w / $nf}] $l $strips $gates $ga $gb
}

# A kit standard cell at ::x; pins: {net x y} in the cell's own nm.
proc stdcell {name width pins vdd vss} {
    set x0 [expr {$::x + 1200}]
    box [um $x0] 0 [um $x0] 0
    getcell $name
    foreach p $pins {
        lassign $p net px py
        sq via1 [expr {$x0 + $px}] $py 100
        pin $net [expr {$x0 + $px}] [expr {$py - 150}]
    }
    rect m1 [expr {$x0 - 800}] 3560 [expr {$x0 + 100}] 4000
    sq via1 [expr {$x0 - 500}] 3780 100
    pin $vdd [expr {$x0 - 500}] 3630
    rect m1 [expr {$x0 + $width - 100}] -220 [expr {$x0 + $width + 800}] 220
    sq via1 [expr {$x0 + $width + 500}] 0 100
    pin $vss [expr {$x0 + $width + 500}] -150
    set ::x [expr {$x0 + $width + 1200}]
}

# p+ poly resistor along x, contacts at both ends; b = 0.
proc rppd {w l a b} {
    set x0 [expr {$::x + 1000}]
    set x1 [expr {$x0 + 430}]
    set x2 [expr {$x1 + $l}]
    rect poly $x0 0 [expr {$x2 + 430}] $w
    rect rppd $x1 0 $x2 $w
    rect pc [expr {$x0 + 70}] 70 [expr {$x0 + 230}] [expr {$w - 70}]
    rect pc [expr {$x2 + 200}] 70 [expr {$x2 + 360}] [expr {$w - 70}]
    rect m1 [expr {$x0 + 20}] 20 [expr {$x0 + 330}] [expr {$w - 20}]
    rect m1 [expr {$x2 + 100}] 20 [expr {$x2 + 410}] [expr {$w - 20}]
    sq via1 [expr {$x0 + 175}] [expr {$w - 150}] 100
    sq via1 [expr {$x2 + 255}] [expr {$w - 150}] 100
    pin $a [expr {$x0 + 175}] [expr {$w - 300}]
    pin $b [expr {$x2 + 255}] [expr {$w - 300}]
    set ::x [expr {$x2 + 430 + 1000}]
}

# ---- CAPACITOR COLUMNS ----
# A column of n units of side s on one metal5 bottom plate, their top plates joined
# by a TopMetal1 strip that leaves below the column; a shorted dummy unit on top.
set cx 0
proc column {s n top bot {dummy 1}} {
    set x [expr {$::cx + 600}]
    set yc $::capbase
    set pitch [expr {$s + 600}]
    set y0 [expr {$yc + 3000}]
    set ytop [expr {$y0 + $n * $pitch - 600}]
    set w6 [expr {max(1640, $s - 400)}]
    set xc [expr {$x + $s / 2}]
    set m5top [expr {$ytop + 600}]
    if {$dummy} {
        set yd [expr {$ytop + 1700}]
        set yv [expr {$yd + $s + 1500}]
        set m5top [expr {$yv + 1020}]
    }
    rect m5 [expr {$x - 600}] $yc [expr {$x + $s + 600}] $m5top
    rect m6 [expr {$xc - $w6 / 2}] [expr {$yc - 2800}] [expr {$xc + $w6 / 2}] [expr {$ytop - 200}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
        rect mimcc [expr {$x + 200}] [expr {$y + 200}] [expr {$x + $s - 200}] [expr {$y + $s - 200}]
    }
    if {$dummy} {
        rect m6 [expr {$xc - $w6 / 2}] [expr {$yd + 200}] [expr {$xc + $w6 / 2}] [expr {$yv + 1020}]
        rect mimcap $x $yd [expr {$x + $s}] [expr {$yd + $s}]
        rect mimcc [expr {$x + 200}] [expr {$yd + 200}] [expr {$x + $s - 200}] [expr {$yd + $s - 200}]
        rect via5 [expr {$xc - 310}] $yv [expr {$xc + 310}] [expr {$yv + 620}]
    }
    sq via4 [expr {$x - 300}] [expr {$yc + 300}] 100
    cpin $bot [expr {$x - 300}] [expr {$yc + 450}]
    rect m5 [expr {$xc - 410}] [expr {$yc - 2410}] [expr {$xc + 900}] [expr {$yc - 1590}]
    sq via5 $xc [expr {$yc - 2000}] 310
    sq via4 [expr {$xc + 700}] [expr {$yc - 2000}] 100
    cpin $top [expr {$xc + 700}] [expr {$yc - 1850}]
    set ::captop [expr {max($::captop, $m5top)}]
    set ::cx [expr {$x + max($s + 1800, $w6 + 1700) - 600}]
}

# Units of one capacitor spread over columns of at most r.
proc columns {s n r top bot} {
    set out {}
    while {$n > 0} {
        lappend out [list $s [expr {min($n, $r)}] $top $bot]
        set n [expr {$n - $r}]
    }
    return $out
}

# ---- CIRCUITS ----
# sw_boot (cells/sw_boot.sch), nets of instance i prefixed "i."
proc boot_n {i ph a b} {
    list [fet 300 130 1 $i.phb $ph vss] [fet 4000 130 2 $a $i.g $b] [fet 1000 130 1 $a $i.g $i.x] \
        [fet 1000 130 1 $i.x $i.phb vss] [fet 500 130 1 $i.p $ph $i.x] [fet 300 130 1 $i.g vdd $ph]
}
proc boot_p {i ph} { list [fet 1000 130 1 vdd $ph $i.phb] [fet 500 130 1 vdd $ph $i.p] }
proc boot_y {i} { list [fet 1000 500 1 $i.y $i.g vdd] [fet 2000 130 1 $i.y $i.p $i.g] }
proc sw_n {a b g} { fet 4000 130 2 $a $g $b }
proc boot_row {insts} {
    set n {}; set p {}
    foreach b $insts { lassign $b i ph a bb; lappend n {*}[boot_n $i $ph $a $bb] }
    return $n
}

cellname rename (UNNAMED) int1
load int1
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load int1

# INPUT SHORT MUX AND INPUT BRANCH
stdcell sg13g2_inv_1 1440 {{p1n 970 1690} {p1 470 1685}} vdd vss
stdcell sg13g2_nor2_1 1920 {{pin 985 910} {p1n 515 1685} {short_in 1450 1685}} vdd vss
stdcell sg13g2_and2_1 2400 {{psh 1995 2680} {p1 440 680} {short_in 975 1650}} vdd vss
set mux {{xlp pin inp lp} {xln pin inn ln} {xmp psh vcmo lp} {xmn psh vcmo ln}}
group n vss [concat [boot_row $mux] [list [sw_n rp vcmo p1eb] [sw_n rn vcmo p1eb] \
    [sw_n lp vcmi p2] [sw_n ln vcmi p2] [sw_n rp sn p2] [sw_n rn sp p2]]]
set pv {}
foreach b $mux { lassign $b i ph; lappend pv {*}[boot_p $i $ph] }
group p vdd $pv
foreach b $mux { group p [lindex $b 0].y [boot_y [lindex $b 0]] }

# DAMPING AND INT2 BRANCHES (spice/scbranch.spice)
foreach {br inp inn} {d outp outn e v2p v2n} {
    set sw [list [list x${br}lp p1 $inp ${br}lp] [list x${br}ln p1 $inn ${br}ln]]
    group n vss [concat [boot_row $sw] [list [sw_n ${br}rp vcmo p1eb] [sw_n ${br}rn vcmo p1eb] \
        [sw_n ${br}lp vcmi p2] [sw_n ${br}ln vcmi p2] [sw_n ${br}rp sp p2] [sw_n ${br}rn sn p2]]]
    group p vdd [concat [boot_p x${br}lp p1] [boot_p x${br}ln p1]]
    group p x${br}lp.y [boot_y x${br}lp]
    group p x${br}ln.y [boot_y x${br}ln]
}

# OTA (cells/ota.sch)
group p vdd [list [fet 56000 500 4 tail vbp vdd] [pair 10000 300 4 t1 t2 cmg cmg vdd] \
    [fet 32000 500 4 x1 vcasp t1] [fet 32000 500 4 x2 vcasp t2] \
    [fet 5000 300 2 tm cmg vdd] [fet 16000 500 2 cmg vcasp tm] \
    [pair 160000 150 10 outp outn vbp vbp vdd]]
set inpair [pair 48000 500 8 f1 f2 sp sn tail]   ;# MP1 on sp, MP2 on sn
group p tail [list $inpair]
group n vss [list [pair 80000 1000 8 f1 f2 vbn vbn vss] [fet 40000 500 4 x1 vcasn f1] \
    [fet 40000 500 4 x2 vcasn f2] [fet 6000 1000 2 cm1 cmc vss] [fet 10000 500 2 cmg vcasn cm1] \
    [pair 85000 200 10 outp outn x1 x2 vss]]
rppd 1000 $ota_rz_l x1 z1
rppd 1000 $ota_rz_l x2 z2

# CMFB (cells/cmfb.sch)
group n vss [list [fet 300 130 1 a1 p1b vcmo] [fet 300 130 1 b1 p1b vbcm] \
    [fet 300 130 1 a1 p2b outp] [fet 300 130 1 b1 p2b cmc] \
    [fet 300 130 1 a2 p1b vcmo] [fet 300 130 1 b2 p1b vbcm] \
    [fet 300 130 1 a2 p2b outn] [fet 300 130 1 b2 p2b cmc]]
set rowright $x

# ---- CHANNEL ----
# One metal3 track a net, above the devices; metal2 stubs rise to it from the devices
# and metal4 stubs fall to it from the capacitors. Phases and bootstrap nodes lie at the
# bottom, away from the signal pairs; each pair has grounded shield tracks (-) on both
# sides, so that both of its nets see the same neighbours.
set ports {vdd vss inp inn short_in outp outn v2p v2n v3p v3n sp sn vcmo vcmi
    p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm}
set boots {}
foreach i {xlp xln xmp xmn xdlp xdln xelp xeln} {
    foreach n {phb g x p y} { lappend boots $i.$n }
}
set tracks [concat {p1n pin psh short_in p1 p1e p1eb p1b p2 p2e p2b p2eb} $boots {
    - vdd vbp vcasp vcasn vbn vbcm vcmo vcmi cmc tail cmg tm cm1 - vss -
    inp inn - lp ln - rp rn - dlp dln - drp drn - elp eln - erp ern - v2p v2n - v3p v3n -
    x1 x2 - f1 f2 - t1 t2 - z1 z2 - a1 a2 - b1 b2 - sp sn - outp outn -}]
foreach p $pins {
    if {[lindex $p 0] ni $tracks} { error "net [lindex $p 0] has no track" }
}
set ch0 [expr {$rowtop + 1500}]
set capbase [expr {$ch0 + [llength $tracks] * 500 + 3500}]

# ---- CAPACITOR ARRAY ----
set captop 0
set cx 0

# bootstrap capacitors of the input mux
foreach b $mux { column $boot_c 1 [lindex $b 0].y [lindex $b 0].x 0 }

foreach i {xdlp xdln xelp xeln} { column $boot_c 1 $i.y $i.x 0 }

# Ladder capacitors and INT1's input: one side's columns in the order below, each column placed for
# both sides, P N or N P by turns, so that both sides share a centroid.
proc split {n r} {
    set c [expr {($n + $r - 1) / $r}]
    set out {}
    for {set i 0} {$i < $c} {incr i} { lappend out [expr {$n / $c + ($i < $n % $c)}] }
    return $out
}
set cf [split $n_cf1 $rows]
set c21 [split $n_c21 $rows]
set cd [split $n_cd1 $rows]
set cb [split $n_cb31 $rows]
set ci [split $n_cin1 $rows]
set order {cf c21 ci cf cd cf cf c21 cf ci cd cb cf c21 cf cf cd ci cf cf c21 cf}
set nets {cf {sn outp sp outn} c21 {erp elp ern eln} cd {drp dlp drn dln} cb {sp v3p sn v3n}
    ci {rp lp rn ln}}
set k 0
column $unit $rows vss vss
foreach name $order {
    set n [lindex [set $name] 0]
    set $name [lrange [set $name] 1 end]
    lassign [dict get $nets $name] tp bp tn bn
    if {$k % 2} {
        column $unit $n $tn $bn; column $unit $n $tp $bp
    } else {
        column $unit $n $tp $bp; column $unit $n $tn $bn
    }
    incr k
}
column $unit $rows vss vss

# OTA compensation and CMFB capacitors
column $ota_cc 1 outp z1 0
column $ota_cc 1 outn z2 0
column $cmfb_cc 1 cmc outp 0
column $cmfb_cc 1 cmc outn 0
column $cmfb_cs 1 b1 a1 0
column $cmfb_cs 1 b2 a2 0

# ---- WIRING ----
proc track {n} { expr {$::ch0 + [lsearch -exact $::tracks $n] * 500} }
foreach n $tracks { set span($n) {} }
foreach p $pins {
    lassign $p n x y
    set ty [track $n]
    rect m2 [expr {$x - 100}] $y [expr {$x + 100}] [expr {$ty + 150}]
    sq via2 $x $ty 100
    lappend span($n) $x
}
foreach p $cpins {
    lassign $p n x y
    set ty [track $n]
    rect m4 [expr {$x - 100}] [expr {$ty - 150}] [expr {$x + 100}] $y
    sq via3 $x $ty 100
    lappend span($n) $x
}

# shields: full length, tied to vss by a metal4 strap at the left end
set xs {}
foreach n $tracks { lappend xs {*}$span($n) }
set xs [lsort -integer $xs]
set xl [expr {[lindex $xs 0] - 1500}]
set xr [expr {max($rowright, $cx)}]
set y1 [track vss]
set y2 $y1
for {set k 0} {$k < [llength $tracks]} {incr k} {
    if {[lindex $tracks $k] ne "-"} { continue }
    set ty [expr {$ch0 + $k * 500}]
    rect m3 [expr {$xl - 250}] [expr {$ty - 100}] $xr [expr {$ty + 100}]
    sq via3 $xl $ty 100
    set y1 [expr {min($y1, $ty)}]
    set y2 [expr {max($y2, $ty)}]
}
rect m4 [expr {$xl - 100}] [expr {$y1 - 150}] [expr {$xl + 100}] [expr {$y2 + 150}]
sq via3 $xl [track vss] 100
lappend span(vss) $xl

foreach n $tracks {
    if {$n eq "-"} { continue }
    set ty [track $n]
    set xs [lsort -integer $span($n)]
    if {![llength $xs]} { set xs {-2000} }
    set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 500)}]
    rect m3 [expr {[lindex $xs 0] - 250}] [expr {$ty - 100}] [expr {$x2 + 250}] [expr {$ty + 100}]
}

# ---- PORTS ----
set portnum 0
foreach n $ports {
    set ty [track $n]
    set xs [lsort -integer $span($n)]
    if {![llength $xs]} { set xs {-2000} }
    set x [expr {[lindex $xs 0] - 150}]
    box [um [expr {$x - 100}]] [um [expr {$ty - 100}]] [um [expr {$x + 100}]] [um [expr {$ty + 100}]]
    label $n FreeSans 0.1 0 0 0 c metal3
    port make [incr portnum]
}

select top cell
gds write build/layout/int1_magic.gds
save build/layout/int1.mag
quit -noprompt

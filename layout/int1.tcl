# First integrator int1: OTA, CMFB, switches, short-mux logic and capacitor array.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# writes build/layout/int1.gds; coordinates below are in nm.

# ---- SIZES (cells/ota.sch, cells/cmfb.sch, cells/sw_boot.sch, cells/sw_n.sch) ----
set ota_rz_l 4600         ;# RZ1, RZ2 rppd length, w = 1 um
set ota_cc 16000          ;# CC1, CC2 cap_cmim side
set cmfb_cc 10000         ;# CMFB sense capacitors
set cmfb_cs 7000          ;# CMFB switched capacitors
set boot_c 14000          ;# sw_boot bootstrap capacitor

# ---- LADDER UNITS (spice/ladder_caps.spice, units a side) ----
set unit 3000             ;# ladder unit side
set n_cin1 29
set n_cf1 127
set n_c21 37
set n_cd1 26
set n_cb31 12
set rows 12               ;# ladder units a column
set tm1w 1640             ;# TopMetal1 strip on a ladder column, its least width: less coupling to the next column

# ---- DRAWING ----
proc um {v} { format %.3fum [expr {$v / 1000.0}] }
set yo 0                  ;# devices are drawn from y = 0; the switch band beside the array sets yo
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um [expr {$y1 + $::yo}]] [um $x2] [um [expr {$y2 + $::yo}]]
    paint $layer
}
proc sq {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# A metal2 stub runs from (x, y) to the net's track in the channel; a metal4 stub
# falls from a capacitor terminal at (x, y). In the switch band beside the array, the right
# plates and summing nodes rise to their TopMetal2 strap (spins) and the other nets fall
# below the band and on to the channel on metal4, like a capacitor's (bpins).
set pins {}
set cpins {}
set spins {}
set bpins {}
set band 0
proc pin {net x y} {
    if {$::band} {
        lappend ::[expr {$net in $::straps ? "spins" : "bpins"}] [list $net $x [expr {$y + $::yo}]]
    } else {
        lappend ::pins [list $net $x [expr {$y + $::yo}]]
    }
}
proc cpin {net x y} { lappend ::cpins [list $net $x $y] }

proc via1pad {net x y} {
    sq m1 $x $y 150
    sq via1 $x $y 100
    pin $net $x [expr {$y - 150}]
}

# One MOS diffusion with vertical fingers. strips: nets of the nf + 1 source/drain
# strips; gates: t or b for each finger, tied to the top bar (gt) or the bottom bar (gb).
# bulk: the region's body net; a strip on it is joined in metal1 to the body tap below and
# needs no stub. opts (from pair): dummy NET, a real dummy finger at each end of the
# diffusion with its gate and outer strip on NET; strap {DA DB}, DA's strips joined by a
# metal1 bar and DB's by a metal2 bar above the diffusion, each rising once to its track.
# From sw_sum: below NET, NET's strips joined by a metal1 bar below the diffusion that rises
# beside the device; flip 1, the gate pad and that riser on the other sides; space N, N nm
# more to the next device (group).
proc mos {type x0 wf l strips gates gt gb bulk {opts {}}} {
    set nf [llength $gates]
    set p [expr {380 + $l}]
    set dummy [expr {[dict exists $opts dummy] ? [dict get $opts dummy] : ""}]
    set strap [expr {[dict exists $opts strap] ? [dict get $opts strap] : {}}]
    set below [expr {[dict exists $opts below] ? [dict get $opts below] : ""}]
    set flip [expr {[dict exists $opts flip] && [dict get $opts flip]}]
    set xa $x0
    if {$dummy ne ""} {
        if {$dummy ne $bulk} { error "a dummy's strips reach the body tap, so it must be on $bulk" }
        set x0 [expr {$x0 + $p}]
    }
    set xr [expr {$x0 + $nf * $p + 380}]
    set xb [expr {$dummy ne "" ? $xr + $p : $xr}]
    if {$type eq "n"} { set diff ndiff; set dc ndiffc } else { set diff pdiff; set dc pdiffc }
    rect $diff $xa 0 $xb $wf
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
    if {$dummy eq ""} {
        # dummy poly at both ends, on the field
        rect poly [expr {$x0 - 200 - $l}] -220 [expr {$x0 - 200}] [expr {$wf + 220}]
        rect poly [expr {$xr + 200}] -220 [expr {$xr + 200 + $l}] [expr {$wf + 220}]
    } else {
        # dummy transistors: the left one's gate contact below the diffusion, the right
        # one's above, each joined in metal1 to its outer strip
        set gl [expr {$x0 - $l}]
        set cl [expr {$gl + $l / 2}]
        rect poly $gl -450 $x0 [expr {$wf + 180}]
        sq poly $cl -450 150
        sq pc $cl -450 80
        rect m1 [expr {$xa + 40}] -600 [expr {$x0 + 340}] -300
        set cr [expr {$xr + $l / 2}]
        rect poly $xr -180 [expr {$xr + $l}] [expr {$wf + 450}]
        sq poly $cr [expr {$wf + 450}] 150
        sq pc $cr [expr {$wf + 450}] 80
        rect m1 [expr {$cr - 150}] [expr {$wf + 300}] [expr {$xb - 40}] [expr {$wf + 600}]
        rect m1 [expr {$xb - 340}] [expr {$wf - 20}] [expr {$xb - 40}] [expr {$wf + 600}]
        set strips [list $dummy {*}$strips $dummy]
    }
    set first [expr {$xa + 190}]
    if {[llength $tx] && $flip} {
        rect poly [lindex $tx 0] [expr {$wf + 400}] [expr {$xb + 600}] [expr {$wf + 700}]
        sq pc [expr {$xb + 450}] [expr {$wf + 550}] 80
        via1pad $gt [expr {$xb + 450}] [expr {$wf + 550}]
    } elseif {[llength $tx]} {
        rect poly [expr {$xa - 600}] [expr {$wf + 400}] [expr {[lindex $tx end] + $l}] [expr {$wf + 700}]
        sq pc [expr {$xa - 450}] [expr {$wf + 550}] 80
        via1pad $gt [expr {$xa - 450}] [expr {$wf + 550}]
    }
    if {[llength $bx]} {
        rect poly [lindex $bx 0] -700 [expr {$xb + 600}] -400
        sq pc [expr {$xb + 450}] -550 80
        via1pad $gb [expr {$xb + 450}] -550
    }
    lassign $strap da db
    set ax {}; set bxs {}
    for {set k 0} {$k < [llength $strips]} {incr k} {
        set cx [expr {$first + $k * $p}]
        set net [lindex $strips $k]
        rect $dc [expr {$cx - 80}] 70 [expr {$cx + 80}] [expr {$wf - 70}]
        set e [expr {$wf < 500 ? 40 : 0}]
        rect m1 [expr {$cx - 150}] [expr {20 - $e}] [expr {$cx + 150}] [expr {$wf - 20 + $e}]
        if {$net eq $bulk} {
            rect m1 [expr {$cx - 150}] -1100 [expr {$cx + 150}] 100
        } elseif {$net eq $below} {
            rect m1 [expr {$cx - 150}] -700 [expr {$cx + 150}] 100
            if {$flip} {
                rect m1 [expr {$xa - 600}] -700 [expr {$cx + 150}] -400
            } else {
                rect m1 [expr {$cx - 150}] -700 [expr {$xb + 600}] -400
            }
        } elseif {$net eq $da} {
            rect m1 [expr {$cx - 150}] [expr {$wf - 100}] [expr {$cx + 150}] [expr {$wf + 1400}]
            lappend ax $cx
        } else {
            rect via1 [expr {$cx - 100}] [expr {$wf - 250}] [expr {$cx + 100}] [expr {$wf - 50}]
            if {$net eq $db} {
                rect m2 [expr {$cx - 100}] [expr {$wf - 300}] [expr {$cx + 100}] [expr {$wf + 2100}]
                lappend bxs $cx
            } else {
                pin $net $cx [expr {$wf - 300}]
            }
        }
    }
    if {$below ne ""} {
        set bx [expr {$flip ? $xa - 450 : $xb + 450}]
        sq via1 $bx -550 100
        pin $below $bx -700
    }
    if {[llength $ax]} {
        rect m1 [expr {[lindex $ax 0] - 150}] [expr {$wf + 1100}] [expr {[lindex $ax end] + 150}] [expr {$wf + 1400}]
        sq via1 [lindex $ax 0] [expr {$wf + 1250}] 100
        pin $da [lindex $ax 0] [expr {$wf + 1100}]
    }
    if {[llength $bxs]} {
        rect m2 [expr {[lindex $bxs 0] - 100}] [expr {$wf + 1800}] [expr {[lindex $bxs end] + 100}] [expr {$wf + 2100}]
        pin $db [lindex $bxs end] [expr {$wf + 1800}]
    }
    return $xb
}

# Devices of one well or substrate region, left to right from ::x, with a body tap
# below them. A device: {wf l strips gates gt gb opts}.
set x 0
proc group {type bulk devices} {
    set x0 [expr {$::x + 1900}]
    set x $x0
    set top 0
    foreach d $devices next [lrange $devices 1 end] {
        lassign $d wf l strips gates gt gb opts
        set xr [mos $type $x $wf $l $strips $gates $gt $gb $bulk $opts]
        set top [expr {max($top, $wf + ([dict exists $opts strap] ? 2400 : 1000))}]
        set lnext [expr {[llength $next] ? [lindex $next 1] : 0}]
        set space [expr {[dict exists $opts space] ? [dict get $opts space] : 0}]
        set x [expr {$xr + max(1400 + $space, 1000 + $l, 600 + $l + $lnext)}]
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

# Two devices with a common source on both ends of the diffusion. Each drain strip serves
# the two fingers beside it, and these finger pairs go A B B A A B B A ..., so both centroids
# sit at the middle when nf is a multiple of 4. ga, gb: gates of A and B. A real dummy
# transistor stands at each end, its gate and outer strip on the source; the drains are
# strapped above the diffusion.
proc pair {w l nf da db ga gb s} {
    if {$nf % 4} { error "pair: nf = $nf is no multiple of 4, so A and B can't share a centroid" }
    set strips {}
    set gates {}
    for {set k 0} {$k < 2 * $nf} {incr k} {
        set f [expr {($k / 2) % 4 == 0 || ($k / 2) % 4 == 3 ? "A" : "B"}]
        lappend gates [expr {$f eq "A" ? "t" : ($ga eq $gb ? "t" : "b")}]
        lappend strips [expr {$k % 2 ? ($f eq "A" ? $da : $db) : $s}]
    }
    lappend strips $s
    list [expr {$w / $nf}] $l $strips $gates $ga $gb [list dummy $s strap [list $da $db]]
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
# by a TopMetal1 strip that leaves below the column (bootstrap, OTA and CMFB capacitors).
set cx 0
proc column {s n top bot} {
    set x [expr {$::cx + 600}]
    set yc $::capbase
    set pitch [expr {$s + 600}]
    set y0 [expr {$yc + 3000}]
    set ytop [expr {$y0 + $n * $pitch - 600}]
    set w6 [expr {max(1640, $s - 400)}]
    set xc [expr {$x + $s / 2}]
    set m5top [expr {$ytop + 600}]
    rect m5 [expr {$x - 600}] $yc [expr {$x + $s + 600}] $m5top
    rect m6 [expr {$xc - $w6 / 2}] [expr {$yc - 2800}] [expr {$xc + $w6 / 2}] [expr {$ytop - 200}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
        rect mimcc [expr {$x + 200}] [expr {$y + 200}] [expr {$x + $s - 200}] [expr {$y + $s - 200}]
    }
    sq via4 [expr {$x - 300}] [expr {$yc + 300}] 100
    cpin $bot [expr {$x - 300}] [expr {$yc + 450}]
    rect m5 [expr {$xc - 410}] [expr {$yc - 2410}] [expr {$xc + 900}] [expr {$yc - 1590}]
    sq via5 $xc [expr {$yc - 2000}] 310
    sq via4 [expr {$xc + 700}] [expr {$yc - 2000}] 100
    cpin $top [expr {$xc + 700}] [expr {$yc - 1850}]
    set ::cx [expr {$x + max($s + 1800, $w6 + 1700) - 600}]
}

# ---- CIRCUITS ----
# sw_boot (cells/sw_boot.sch), nets of instance i prefixed "i."
proc boot_n {i ph a b} {
    list [fet 300 130 1 $i.phb $ph vss] [fet 4000 130 2 $a $i.g $b] [fet 3000 130 1 $a $i.g $i.x] \
        [fet 1000 130 1 $i.x $i.phb vss] [fet 500 130 1 $i.p $ph $i.x] [fet 300 130 1 $i.g vdd $ph]
}
proc boot_p {i ph} { list [fet 1000 130 1 vdd $ph $i.phb] [fet 500 130 1 vdd $ph $i.p] }
proc boot_y {i} { list [fet 1000 500 1 $i.y $i.g vdd] [fet 2000 130 1 $i.y $i.p $i.g] }
proc sw_n {a b g} { fet 4000 130 2 $a $g $b }
# The two sw_n onto the summing nodes, P side then N side: each node on the middle strip,
# its one stub away from those of the plate, whose two strips are joined below the
# diffusion and rise beside the device. The N side is drawn mirrored, so each plate's riser
# has the other plate's 2 um away on one side and its own device on the other, and each
# gate pad (the phase) stands on the outer side: both plates see the same neighbours.
proc sw_sum {platep sump platen sumn g} {
    list [linsert [fet 4000 130 2 $sump $g $platep] end [list below $platep space 1600]] \
        [linsert [fet 4000 130 2 $sumn $g $platen] end [list below $platen flip 1]]
}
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

# INPUT SHORT MUX AND INPUT BRANCH (the switches on the right plates stand in the switch
# band beside the array, below)
stdcell sg13g2_inv_1 1440 {{p1n 970 1690} {p1 470 1685}} vdd vss
stdcell sg13g2_nor2_1 1920 {{pin 985 910} {p1n 515 1685} {short_in 1450 1685}} vdd vss
stdcell sg13g2_and2_1 2400 {{psh 1995 2680} {p1 440 680} {short_in 975 1650}} vdd vss
set mux {{xlp pin inp lp} {xln pin inn ln} {xmp psh vcmo lp} {xmn psh vcmo ln}}
group n vss [concat [boot_row $mux] [list [sw_n lp vcmi p2] [sw_n ln vcmi p2]]]
set pv {}
foreach b $mux { lassign $b i ph; lappend pv {*}[boot_p $i $ph] }
group p vdd $pv
foreach b $mux { group p [lindex $b 0].y [boot_y [lindex $b 0]] }

# DAMPING AND INT2 BRANCHES (spice/scbranch.spice)
foreach {br inp inn} {d outp outn e v2p v2n} {
    set sw [list [list x${br}lp p1 $inp ${br}lp] [list x${br}ln p1 $inn ${br}ln]]
    group n vss [concat [boot_row $sw] [list [sw_n ${br}lp vcmi p2] [sw_n ${br}ln vcmi p2]]]
    group p vdd [concat [boot_p x${br}lp p1] [boot_p x${br}ln p1]]
    group p x${br}lp.y [boot_y x${br}lp]
    group p x${br}ln.y [boot_y x${br}ln]
}

# OTA (cells/ota.sch)
group p vdd [list [fet 56000 500 4 tail vbp vdd] [pair 10000 300 4 t1 t2 cmg cmg vdd] \
    [fet 32000 500 4 x1 vcasp t1] [fet 32000 500 4 x2 vcasp t2] \
    [fet 5000 300 2 tm cmg vdd] [fet 16000 500 2 cmg vcasp tm] \
    [pair 160000 150 16 outp outn vbp vbp vdd]]
set inpair [pair 48000 500 8 f1 f2 sp sn tail]   ;# MP1 on sp, MP2 on sn
group p tail [list $inpair]
group n vss [list [pair 80000 1000 8 f1 f2 vbn vbn vss] [fet 40000 500 4 x1 vcasn f1] \
    [fet 40000 500 4 x2 vcasn f2] [fet 6000 1000 2 cm1 cmc vss] [fet 10000 500 2 cmg vcasn cm1] \
    [pair 85000 200 8 outp outn x1 x2 vss]]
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
    inp inn - lp ln - dlp dln - elp eln - v2p v2n - v3p v3n -
    x1 x2 - f1 f2 - t1 t2 - z1 z2 - a1 a2 - b1 b2 - . sp . sn . - . outp . outn . -}]
foreach p $pins {
    if {[lindex $p 0] ni $tracks} { error "net [lindex $p 0] has no track" }
}
set ch0 [expr {$rowtop + 1500}]
set capbase [expr {$ch0 + [llength $tracks] * 500 + 3500}]

# ---- CAPACITOR ARRAY ----
set cx 0

# bootstrap capacitors of the input mux
foreach b $mux { column $boot_c 1 [lindex $b 0].y [lindex $b 0].x }

foreach i {xdlp xdln xelp xeln} { column $boot_c 1 $i.y $i.x }

# Ladder capacitors and INT1's input. A column is {capacitor side units}. Its top plate
# (TopMetal1) is a right plate or a summing node; it joins its net's TopMetal2 strap through
# one TopVia2, and the straps run across the array to the switch band at its right end. Its
# bottom plate (metal5) is on the driven side and falls to the channel. The order is mirror-symmetric
# about the middle column (a dummy), each column's mirror holding the same capacitor and
# units on the other side, with P or N on the right so that every half's units centre on the
# middle column: units x distance sum to zero for each capacitor (doc/notes/int1-layout.md).
# The order is the output of tools/int1_cap_order.py; tests/test_int1_units.py checks both.
set order {
    cf P 11  cf P 12  cd P 5   cf N 11  cf N 11  c21 N 10 cf N 11  cb P 4   cf N 11  ci P 10
    cf P 12  c21 P 9  cd N 12  ci N 9   cf P 12  cb N 8   c21 P 9  cf P 12  ci N 10  cf N 12
    cd P 9   cf N 12  c21 P 9  -  - 12  c21 N 9  cf P 12  cd N 9   cf P 12  ci P 10  cf N 12
    c21 N 9  cb P 8   cf N 12  ci P 9   cd P 12  c21 N 9  cf N 12  ci N 10  cf P 11  cb N 4
    cf P 11  c21 P 10 cf P 11  cf P 11  cd N 5   cf N 12  cf N 11
}
# The straps, on TopMetal2 over the array at these heights over the lowest unit (nm), 4.2 to
# 4.55 um apart (TopMetal2's least space is 2 um): each net of a pair has one neighbour besides
# its mate, the same distance off as the other's (sp: drp, sn: drn; rp: erp, rn: ern). drp,
# sp, sn, drn reach the short columns (cb31 4 units, cd1 5); the others need 9. A TopVia2
# pad's edges lie inside a unit, since TopMetal1 keeps 0.6 um from a MIM edge outside it.
set strapy {drp 700 sp 5000 sn 9200 drn 13500 erp 17700 rp 21900 rn 26450 ern 30650}
set straps [dict keys $strapy]
set nets {cf {sn outp sp outn} c21 {erp elp ern eln} cd {drp dlp drn dln} cb {sp v3p sn v3n}
    ci {rp lp rn ln} - {vss vss vss vss}}
set sums {}
foreach {name side n} $order { dict incr sums $name$side $n }
foreach {name units} [list cf $n_cf1 c21 $n_c21 cd $n_cd1 cb $n_cb31 ci $n_cin1] {
    foreach side {P N} {
        if {[dict get $sums $name$side] != $units} { error "$name$side has [dict get $sums $name$side] units, not $units" }
    }
}

# A ladder column of n units on its own metal5 plate, a shorted dummy unit on top and a
# dummy unit of the bottom row below; vss columns join the bottom row's metal5 and
# TopMetal1 strips, which tie those dummies to vss.
proc lcol {n top bot} {
    set s $::unit
    set x [expr {$::cx + 600}]
    set y0 $::y0l
    set xc [expr {$x + $s / 2}]
    set ytop [expr {$y0 + $n * ($s + 600) - 600}]
    set yd [expr {$ytop + 1700}]
    set yv [expr {$yd + $s + 1500}]
    set m5top [expr {$yv + 1020}]
    set vss [expr {$top eq "vss"}]
    set e [expr {$vss ? 200 : ($s - $::tm1w) / 2}]
    rect m5 [expr {$x - 600}] [expr {$vss ? $y0 - 5640 : $y0 - 600}] [expr {$x + $s + 600}] $m5top
    rect m6 [expr {$x + $e}] [expr {$vss ? $y0 - 5480 : $y0 - 460}] [expr {$x + $s - $e}] [expr {$ytop - 200}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$y0 + $i * ($s + 600)}]
        rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
        rect mimcc [expr {$x + $e}] [expr {$y + 200}] [expr {$x + $s - $e}] [expr {$y + $s - 200}]
    }
    # shorted dummy on top
    rect m6 [expr {$x + 200}] [expr {$yd + 200}] [expr {$x + $s - 200}] [expr {$yv + 1020}]
    rect mimcap $x $yd [expr {$x + $s}] [expr {$yd + $s}]
    rect mimcc [expr {$x + 200}] [expr {$yd + 200}] [expr {$x + $s - 200}] [expr {$yd + $s - 200}]
    rect via5 [expr {$xc - 310}] $yv [expr {$xc + 310}] [expr {$yv + 620}]
    # dummy of the bottom row, contacted along its lower part
    set yb [expr {$y0 - 5040}]
    rect mimcap $x $yb [expr {$x + $s}] [expr {$yb + $s}]
    rect mimcc [expr {$x + 200}] [expr {$yb + 200}] [expr {$x + $s - 200}] [expr {$y0 - 3700}]
    sq via4 [expr {$x - 300}] [expr {$y0 - 300}] 100
    cpin $bot [expr {$x - 300}] [expr {$y0 - 150}]
    if {$vss} {
        sq via5 $xc [expr {$y0 - 900}] 310
    } else {
        # the top plate joins its net's strap; the TopVia2 pad stays 1.64 um off the dummy on top
        set sy [expr {$y0 + [dict get $::strapy $top]}]
        if {$sy > $ytop - 1150} { error "a column of $n units is too short for the $top strap" }
        sq via6 $xc $sy 950
        lappend ::sx($top) $xc
    }
    set ::cx [expr {$x + $s + 1200}]
}

set y0l [expr {$capbase + 10400}]
set xl0 [expr {$cx + 600}]
lcol $rows vss vss
foreach {name side n} $order {
    lassign [dict get $nets $name] tp bp tn bn
    if {$side eq "P"} { lcol $n $tp $bp } else { lcol $n $tn $bn }
}
lcol $rows vss vss
# the bottom row's vss strips, from the first column to the last
rect m5 [expr {$xl0 - 600}] [expr {$y0l - 5640}] [expr {$cx - 600}] [expr {$y0l - 1440}]
rect m6 [expr {$xl0 + 200}] [expr {$y0l - 5480}] [expr {$cx - 1400}] [expr {$y0l - 3700}]

# ---- SWITCH BAND ----
# The switches on the right plates stand in one NMOS region beside the array's right end,
# at the height of its bottom dummy row: a right plate is its columns' TopMetal1, its strap
# and the two switches, and never enters the channel. The plate and summing-node pins rise on
# metal2 to a via stack onto their strap (spins); vcmo, the phases and vss fall below the band
# and on to the channel on metal4 (bpins). sp and sn fall from their straps beside the band
# to short tracks that reach the OTA's input pair below.
proc vpad {x y} {
    foreach l {m2 m3 m4} { rect $l [expr {$x - 100}] [expr {$y - 400}] [expr {$x + 100}] [expr {$y + 400}] }
}
proc stack {x y} {
    vpad $x $y
    foreach v {via2 via3 via4} { sq $v $x $y 100 }
    sq via5 $x $y 310
    sq via6 $x $y 950
}
set xd [expr {$cx + 1300}]
foreach n {sp sn} {
    set sy [expr {$y0l + [dict get $strapy $n]}]
    stack $xd $sy
    cpin $n $xd [expr {$sy + 150}]
    lappend sx($n) $xd
    incr xd 1000
}
set x [expr {$cx + 3000}]
set yo [expr {$y0l - 6000}]
set band 1
set bsw {}
foreach {br sa sb} {"" sn sp d sp sn e sp sn} {
    lappend bsw [sw_n ${br}rp vcmo p1eb] [sw_n ${br}rn vcmo p1eb] {*}[sw_sum ${br}rp $sa ${br}rn $sb p2]
}
group n vss $bsw
set band 0
set yo 0
set yb [expr {$y0l - 8200}]
foreach p $bpins {
    lassign $p n px py
    rect m2 [expr {$px - 100}] [expr {$yb - 200}] [expr {$px + 100}] [expr {$py + 400}]
    vpad $px $yb
    sq via2 $px $yb 100
    sq via3 $px $yb 100
    cpin $n $px [expr {$yb + 150}]
}
foreach p $spins {
    lassign $p n px py
    set sy [expr {$y0l + [dict get $strapy $n]}]
    rect m2 [expr {$px - 100}] [expr {min($py - 100, $sy)}] [expr {$px + 100}] [expr {max($py + 250, $sy)}]
    stack $px $sy
    lappend sx($n) $px
}
# the straps: both nets of a pair over the same length
foreach {a b} {drp drn sp sn erp ern rp rn} {
    set xs [lsort -integer [concat $sx($a) $sx($b)]]
    foreach n [list $a $b] {
        set sy [expr {$y0l + [dict get $strapy $n]}]
        rect m7 [expr {[lindex $xs 0] - 1000}] [expr {$sy - 1000}] [expr {[lindex $xs end] + 1000}] [expr {$sy + 1000}]
    }
}
set cx [expr {max($cx + 1200, $x)}]

# OTA compensation and CMFB capacitors
column $ota_cc 1 outp z1
column $ota_cc 1 outn z2
column $cmfb_cc 1 cmc outp
column $cmfb_cc 1 cmc outn
column $cmfb_cs 1 b1 a1
column $cmfb_cs 1 b2 a2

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
    if {$n in {- .}} { continue }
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

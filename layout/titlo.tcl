# Titlo: the drawn cells, one Magic Tcl script (plain Magic commands and the kit's generators).
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/titlo.tcl
# Writes build/layout/CELL.mag (with the generated device cells beside it) and CELL.gds.
# Drawn so far: titlo_pair. The varactor, bank, tail and the assembled core come as further
# procedures (titlo::var, titlo::bank, titlo::tail, titlo::core) called from the list at the end.
# All sizes are in um on the 5 nm grid.

namespace eval titlo {
    variable out [file normalize build/layout]
    # Kit finger pitch with every gate contact on one side: the generator's own pitch for a gate
    # length of 0.26 um (min_allc), so that the 0.33 um poly-contact heads keep their 0.21 um
    # spacing; at the 0.475 um minimum pitch it must alternate them top and bottom.
    variable pitch 0.55
}

# Paint one layer (or contact) over a rectangle given in um.
proc titlo::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Label a rectangle on a metal as a port (index gives the port order).
proc titlo::pin {name index layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# One kit nfet_01v8 from the generator, its bounding box's lower left at (x, y). The generator
# draws each finger's contacts, li and m1 stripe, but joins no source, drain or gate.
proc titlo::nfet {inst x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $inst {*}$args
}

# The kit's p-tap guard ring (psd, licon, li, mcon and m1 on all four sides), contact centres on
# the rectangle x1 y1 x2 y2. The m1 strips stop short of the corners (90%), where the kit's
# mcon strips would otherwise cross.
proc titlo::ptap_ring {x1 y1 x2 y2} {
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    box values [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
    set p [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
        sub_type psub full_metal 1 viagb 90 viagt 90 viagl 90 viagr 90]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $p
}

# titlo_pair: M1 (d_p, gate g_n) and M2 (d_n, gate g_p), 20 fingers of 5 x 0.15 um each, on one
# diffusion strip of 40 fingers. A unit is two fingers around one drain (s g d g s); the 20 units
# run ABBA ABBA ABBA ABBA ABBA (A = M1), common-centroid and mirror-symmetric about x = 0, and the
# outer diffusions are sources. One dummy finger (MD1, MD2, all on vss) at each end, a p-tap ring
# on vss around everything. The source bus (m2) lies over the strip; the drain buses (m2) above
# it, d_p inner; the gate buses (m2) below it, g_p inner (tank_p's side inner on both). Every
# drain stripe and every gate stub runs to the outer bus, and each bus has a vss line on one side
# and its partner on the other, so d_p and d_n (g_p and g_n) see the same wiring. The gates are
# contacted at the bottom end only: 5 um of poly a finger, about 27 Ohm a device (hand estimate,
# 48 Ohm/sq, R/3 of a finger over 20 fingers), 0.06 of a radian against about 150 fF at 2.44 GHz.
proc titlo::pair {} {
    variable pitch
    set nf 40               ;# 2 x 20 fingers
    set w 5.0               ;# one finger
    set nu [expr {$nf / 2}]  ;# units of two fingers

    cellname create titlo_pair
    load titlo_pair
    tech unlock *
    snap internal

    # Device strip: diffusion from y = 0 to 5, centred on x = 0. The generator's box starts at the
    # gate contact's poly head, 0.44 um under the diffusion (0.275 to the contact centre + 0.165).
    set hx [expr {$nf * $pitch / 2.0 + 0.145}]
    titlo::nfet xarr [expr {-$hx}] -0.44 w $w l 0.15 nf $nf m 1 guard 0 topc 0 botc 1 \
        min_effl 0.26 min_allc 0 viasrc 100 viadrn 100 viagate 100
    # End dummies: one finger each, two finger pitches out from the last finger (diffusion gap
    # 0.315 um); at nf 1 the generator's diffusion reaches 0.365 um either side of the gate.
    set xd [expr {($nf / 2.0 - 0.5 + 2) * $pitch}]
    titlo::nfet xdum1 [expr {-$xd - 0.365}] -0.44 w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 1 \
        viasrc 100 viadrn 100 viagate 100
    titlo::nfet xdum2 [expr {$xd - 0.365}] -0.44 w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 1 \
        viasrc 100 viadrn 100 viagate 100

    # Rows (m2), 0.5 um apart: over the strip the source bus; above it a vss shield, d_p, d_n and
    # the ring's m2 rail; below it a vss shield, g_p, g_n and the ring's m2 rail. Each drain bus
    # and each gate bus so has vss on one side and its partner on the other.
    set bx [expr {$hx + 0.06}]
    set ys  {0.40 4.60}
    set yh1 {5.10 5.46}
    set ydp {5.96 6.96}
    set ydn {7.46 8.46}
    set yh2 {-0.96 -0.60}
    set ygp {-2.26 -1.46}
    set ygn {-3.56 -2.76}
    set ryt 9.14
    set ryb -4.24
    foreach yy [list $ys $ydp $ydn $ygp $ygn] {
        titlo::rect m2 [expr {-$bx}] [lindex $yy 0] $bx [lindex $yy 1]
    }

    # Sources: every even diffusion (21), via1 along the stripe to the source bus.
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {($k - $nf / 2) * $pitch}]
        titlo::rect m1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 5.0
        titlo::rect via1 [expr {$x - 0.13}] 0.50 [expr {$x + 0.13}] 4.50
    }
    # Units: drain stripe up to the outer drain bus, the two gate heads joined on m1, a stub
    # down to the outer gate bus, via1 on the unit's own buses.
    for {set u 0} {$u < $nu} {incr u} {
        set a [expr {($u % 4 == 0) || ($u % 4 == 3)}]
        set x [expr {(2 * $u + 1 - $nf / 2) * $pitch}]
        titlo::rect m1 [expr {$x - 0.15}] 4.90 [expr {$x + 0.15}] [lindex $ydn 1]
        titlo::rect m1 [expr {$x - $pitch / 2.0 - 0.145}] -0.39 [expr {$x + $pitch / 2.0 + 0.145}] -0.16
        titlo::rect m1 [expr {$x - 0.15}] [lindex $ygn 0] [expr {$x + 0.15}] -0.30
        if {$a} {
            set yd $ydp ; set yg $ygn
        } else {
            set yd $ydn ; set yg $ygp
        }
        titlo::rect via1 [expr {$x - 0.15}] [expr {[lindex $yd 0] + 0.2}] [expr {$x + 0.15}] [expr {[lindex $yd 1] - 0.2}]
        titlo::rect via1 [expr {$x - 0.15}] [expr {[lindex $yg 0] + 0.2}] [expr {$x + 0.15}] [expr {[lindex $yg 1] - 0.2}]
    }

    # Guard ring (contact centres), 0.5 um beyond the dummies' diffusion; m2 rails on its top and
    # bottom sides (via1 onto its m1), the two shields tied to its sides through via1 pads.
    set rx [expr {$xd + 0.365 + 0.5}]
    titlo::ptap_ring [expr {-$rx}] $ryb $rx $ryt
    foreach yc [list $ryt $ryb] {
        set rl [expr {$bx + 0.3}]
        titlo::rect m1 [expr {-$rl}] [expr {$yc - 0.18}] $rl [expr {$yc + 0.18}]
        titlo::rect m2 [expr {-$rl}] [expr {$yc - 0.18}] $rl [expr {$yc + 0.18}]
        titlo::rect via1 [expr {-$rl + 0.1}] [expr {$yc - 0.13}] [expr {$rl - 0.1}] [expr {$yc + 0.13}]
    }
    foreach yy [list $yh1 $yh2] {
        set y0 [lindex $yy 0]
        set y1 [lindex $yy 1]
        titlo::rect m2 [expr {-$rx - 0.18}] $y0 [expr {$rx + 0.18}] $y1
        foreach sx {-1 1} {
            set xc [expr {$sx * $rx}]
            titlo::rect m1 [expr {$xc - 0.18}] $y0 [expr {$xc + 0.18}] $y1
            titlo::rect via1 [expr {$xc - 0.13}] [expr {$y0 + 0.05}] [expr {$xc + 0.13}] [expr {$y1 - 0.05}]
        }
    }
    # Dummies: both diffusions, gate head and gate tied on m1 to the ring's side.
    foreach sx {-1 1} {
        set xo [expr {$sx * $rx}]
        set xi [expr {$sx * ($xd - 0.22 - 0.115)}]
        titlo::rect m1 [expr {min($xo, $xi)}] -0.39 [expr {max($xo, $xi)}] 4.80
    }

    # Ports on metal, in the schematic's order.
    set pl [expr {-$bx}]
    set pr [expr {-$bx + 1.0}]
    titlo::pin d_p 1 m2 $pl [lindex $ydp 0] $pr [lindex $ydp 1]
    titlo::pin d_n 2 m2 $pl [lindex $ydn 0] $pr [lindex $ydn 1]
    titlo::pin g_p 3 m2 $pl [lindex $ygp 0] $pr [lindex $ygp 1]
    titlo::pin g_n 4 m2 $pl [lindex $ygn 0] $pr [lindex $ygn 1]
    titlo::pin s   5 m2 $pl [lindex $ys 0] $pr [lindex $ys 1]
    titlo::pin vss 6 m1 [expr {-$rx - 0.1}] 0.0 [expr {-$rx + 0.1}] 4.0
    select clear
}

# Write a drawn cell: its .mag (and the generated device cells, in the same folder) and its GDS.
proc titlo::write {cell} {
    variable out
    file mkdir $out
    set here [pwd]
    cd $out
    load $cell
    writeall force
    gds write $cell.gds
    cd $here
}

foreach cell {pair} {
    titlo::$cell
    titlo::write titlo_$cell
}
quit -noprompt

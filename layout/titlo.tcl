# Titlo: the drawn cells, one Magic Tcl script (plain Magic commands and the kit's generators).
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/titlo.tcl
# Writes build/layout/CELL.mag (with the generated device cells beside it) and CELL.gds.
# Drawn so far: titlo_pair, titlo_bank. The varactor, tail and the assembled core come as further
# procedures (titlo::var, titlo::tail, titlo::core) called from the list at the end.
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

# Paint a layer over a rectangle given by any two corners (um).
proc titlo::rr {layer x1 y1 x2 y2} {
    titlo::rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Label a net on a metal rectangle (not a port).
proc titlo::net {name layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    label $name c $layer
}

# One kit device from its generator, its bounding box's lower left at (x, y); flip "sideways"
# (mirror left to right) or "upsidedown" in place. The generator places a pfet's ring, not its
# n-well, at the box: its well reaches 0.265 um further.
proc titlo::dev {kind inst x y flip args} {
    if {[string match pfet* $kind]} {
        set x [expr {$x + 0.265}]
        set y [expr {$y + 0.265}]
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__$kind $inst {*}$args
    if {$flip ne ""} {
        select cell $inst
        $flip
        select clear
    }
}

# Vias from metal a to metal b (1 to 4) in a row at y, the first at x, each next 0.45 um further
# in direction dir (1 right, -1 left; Magic writes no cuts for vias stacked in place), with
# 0.5 um pads of the metals between.
proc titlo::stack {x y a b {dir 1}} {
    set cut {0 0.13 0.14 0.16}
    for {set m $a} {$m < $b} {incr m} {
        set h [lindex $cut $m]
        set xv [expr {$x + $dir * ($m - $a) * 0.45}]
        titlo::rect via$m [expr {$xv - $h}] [expr {$y - $h}] [expr {$xv + $h}] [expr {$y + $h}]
        if {$m > $a} {
            titlo::rr m$m [expr {$xv - $dir * 0.7}] [expr {$y - 0.25}] [expr {$xv + $dir * 0.25}] [expr {$y + 0.25}]
        }
    }
}

# A minimum driver device's terminals to its tracks: source and drain (0.22 um either side of x) up
# on m1 to their m2 tracks in yB, the gate (its contact gstop below yd) down to its track in yA.
proc titlo::tie {x yd yB yA src drn gate gstop} {
    foreach dx {-0.22 0.22} n [list $src $drn] {
        set yy [dict get $yB $n]
        titlo::rect m1 [expr {$x + $dx - 0.13}] $yd [expr {$x + $dx + 0.13}] [expr {$yy + 0.2}]
        titlo::rect via1 [expr {$x + $dx - 0.13}] [expr {$yy - 0.13}] [expr {$x + $dx + 0.13}] [expr {$yy + 0.13}]
    }
    set yy [dict get $yA $gate]
    titlo::rect m1 [expr {$x - 0.15}] [expr {$yy - 0.2}] [expr {$x + 0.15}] [expr {$yd - $gstop}]
    titlo::rect via1 [expr {$x - 0.13}] [expr {$yy - 0.13}] [expr {$x + 0.13}] [expr {$yy + 0.13}]
}

# titlo_bank: 15 unit rows of 10 um stacked on the tank's axis (x = 0), each mirror-symmetric
# about it: t_p's half on the left, t_n's on the right. A row, from the axis out: the switch pair
# (two W 8 devices of 2 fingers, reversed: x_p x_n x_p on the left, x_n x_p x_n on the right, so
# the two devices are each other's mirror image), the W 2 pull-down, the 5 x 5 um MIM (its top
# plate on x, a short m4 away), the t_p or t_n bus (m3, 2 um, the whole height, the same
# neighbours on both sides, the MIMs' bottom plates on it), the 200 kOhm snake (26 fingers of
# 7.75 um, reached from x on an m1 line under the bus) and the four xb lines. x_p and x_n run on
# m2 over the switch (x_p above, x_n below). The four gate lines (m3) run on the axis. Rows from
# the bottom by bit: 1 2 2 3 3 3 3 0 3 3 3 3 2 2 1, so the eight MSB units sit in the middle and
# every bit's units are centred on the column's middle. Every row has a p-tap ring on vss (shared
# sides). Above the rows: the gate and bias lines' fan-out, the bit drivers (per bit b -> bb on
# vdd, b -> gb -> g on vg, the ct pull-up and the pull-down of xb), the vg divider, and the MIM
# row (10 x 10 um bit-line caps above their bits, the two 20 x 20 um vg caps above them) on one
# m3 plane at vss.
# Extracted (signoff run signoff/titlo_bank.toml, bench bank_cv): Q at code 15 is 51.4 at tt,
# 43.8 at ss_cold, 60.2 at ff_hot; the LSB is 38.0 fF a side at tt (41.8 on the schematic) and
# code 0 is 303 fF (168). Each x node carries about 9 fF of wiring (signoff extract): 4.1 fF to
# vss, 3.1 fF x_p to x_n in the switch, 3.1 fF from t_p (mostly the MIM's own m4). A first cut
# with the MIM outside the snake, 25 um of m4 away, read 36.6 fF and 321 fF.
proc titlo::bank {} {
    set X 46.0              ;# ring centre lines at x = -X, X
    set H 10.0              ;# row pitch
    set slots {1 2 2 3 3 3 3 0 3 3 3 3 2 2 1}
    set gx [dict create 3 -0.55 2 0.55 1 -1.65 0 1.65]   ;# gate lines (m3)
    set xbd [dict create 3 36.475 2 37.275 1 38.075 0 38.875]   ;# xb lines (m3), both sides
    set cu 8.5              ;# unit MIM centre, from the axis: its capm 1.34 um from the x riser
    set fet {l 0.15 m 1 guard 0 topc 0 botc 1 min_effl 0.26 min_allc 0 viasrc 100 viadrn 100 viagate 100}

    cellname create titlo_bank
    load titlo_bank
    tech unlock *
    snap internal

    # Unit rows.
    set next [dict create 0 1 1 2 2 4 3 8]
    set ytop [expr {[llength $slots] * $H}]
    for {set s 0} {$s < [llength $slots]} {incr s} {
        set bit [lindex $slots $s]
        set u [dict get $next $bit]
        dict incr next $bit
        set y [expr {$s * $H}]
        titlo::ptap_ring [expr {-$X}] $y $X [expr {$y + $H}]
        foreach sx {-1 1} side {l r} {
            # switch half (x_p x_n x_p on the left), pull-down, snake, MIM
            titlo::dev nfet_01v8 u${u}s$side [expr {$sx * 1.1 - 0.695}] [expr {$y + 1.56}] "" w 4 nf 2 {*}$fet
            foreach k {-1 0 1} {
                set x [expr {$sx * 1.1 + $k * 0.55}]
                titlo::rr m1 [expr {$x - 0.13}] [expr {$y + 2.0}] [expr {$x + 0.13}] [expr {$y + 6.0}]
            }
            titlo::dev nfet_01v8 u${u}d$side [expr {$sx * 2.5 - 0.365}] [expr {$y + 1.56}] "" w 2 nf 1 {*}$fet
            titlo::rr m1 [expr {$sx * 2.15}] [expr {$y + 2.0}] [expr {$sx * 2.41}] [expr {$y + 5.8}]
            titlo::rr m1 [expr {$sx * 2.59}] [expr {$y + 2.0}] [expr {$sx * 2.85}] [expr {$y + $H}]
            titlo::rr via1 [expr {$sx * 2.15}] [expr {$y + 4.4}] [expr {$sx * 2.41}] [expr {$y + 5.7}]
            titlo::dev res_high_po_0p35 u${u}r$side [expr {$sx * 24.75 - 10.55}] [expr {$y + 1.1}] "" \
                w 0.35 l 7.75 nx 26 snake 1 guard 0
            # snake ends: inner (x) at 14.375, outer (xb) at 35.125 from the axis, li stubs to mcon;
            # the inner one reaches x on an m1 line under the MIM's row and the bus
            titlo::rr li [expr {$sx * 13.475}] [expr {$y + 1.3}] [expr {$sx * 14.375}] [expr {$y + 2.0}]
            titlo::rr mcon [expr {$sx * 13.575}] [expr {$y + 1.45}] [expr {$sx * 13.745}] [expr {$y + 1.85}]
            titlo::rr m1 [expr {$sx * 13.515}] [expr {$y + 0.65}] [expr {$sx * 13.805}] [expr {$y + 1.91}]
            titlo::rr m1 [expr {$sx * 3.15}] [expr {$y + 0.65}] [expr {$sx * 13.805}] [expr {$y + 0.95}]
            titlo::rr m1 [expr {$sx * 3.15}] [expr {$y + 0.65}] [expr {$sx * 3.45}] [expr {$y + 2.9}]
            titlo::rr via1 [expr {$sx * 3.17}] [expr {$y + 2.3}] [expr {$sx * 3.43}] [expr {$y + 2.8}]
            titlo::rr li [expr {$sx * 35.125}] [expr {$y + 1.3}] [expr {$sx * 35.975}] [expr {$y + 2.0}]
            titlo::rr mcon [expr {$sx * 35.675}] [expr {$y + 1.45}] [expr {$sx * 35.845}] [expr {$y + 1.85}]
            titlo::rr m1 [expr {$sx * 35.615}] [expr {$y + 1.39}] [expr {$sx * 36.425}] [expr {$y + 1.91}]
            titlo::rr via1 [expr {$sx * 36.075}] [expr {$y + 1.52}] [expr {$sx * 36.335}] [expr {$y + 1.78}]
            set d [dict get $xbd $bit]
            titlo::rr m2 [expr {$sx * 35.975}] [expr {$y + 1.4}] [expr {$sx * ($d + 0.2)}] [expr {$y + 1.9}]
            titlo::rr via2 [expr {$sx * ($d - 0.14)}] [expr {$y + 1.51}] [expr {$sx * ($d + 0.14)}] [expr {$y + 1.79}]
            titlo::dev cap_mim_m3_1 u${u}c$side [expr {$sx * $cu - 3.43}] [expr {$y + 2.3}] \
                [expr {$sx < 0 ? "sideways" : ""}] w 5 l 5
            # own node: m2 block beside the switch, vias up to a short m4 onto the MIM's top plate
            titlo::rr m2 [expr {$sx * 2.0}] [expr {$y + 2.2}] [expr {$sx * 3.8}] [expr {$y + 5.8}]
            titlo::stack [expr {$sx * 3.1}] [expr {$y + 5.05}] 2 4 $sx
            titlo::rr m4 [expr {$sx * 3.3}] [expr {$y + 4.6}] [expr {$sx * 5.8}] [expr {$y + 5.5}]
        }
        # gate strap and the tap onto this bit's gate line
        titlo::rect m1 -2.645 [expr {$y + 1.61}] 2.645 [expr {$y + 1.84}]
        set g [dict get $gx $bit]
        titlo::rect m1 [expr {$g - 0.15}] [expr {$y + 0.95}] [expr {$g + 0.15}] [expr {$y + 1.84}]
        titlo::rect via1 [expr {$g - 0.13}] [expr {$y + 1.07}] [expr {$g + 0.13}] [expr {$y + 1.33}]
        titlo::rect m2 [expr {$g - 0.2}] [expr {$y + 0.55}] [expr {$g + 0.2}] [expr {$y + 1.45}]
        titlo::rect via2 [expr {$g - 0.14}] [expr {$y + 0.61}] [expr {$g + 0.14}] [expr {$y + 0.89}]
        # x_p over the switch's upper half, x_n over its lower half (0.6 um wide: less x_p to x_n)
        titlo::rect m2 -2.0 [expr {$y + 4.9}] 1.3 [expr {$y + 5.5}]
        titlo::rect m2 -1.3 [expr {$y + 2.5}] 2.0 [expr {$y + 3.1}]
        foreach x {-1.65 -0.55 1.1} {
            titlo::rect via1 [expr {$x - 0.13}] [expr {$y + 5.07}] [expr {$x + 0.13}] [expr {$y + 5.33}]
        }
        foreach x {-1.1 0.55 1.65} {
            titlo::rect via1 [expr {$x - 0.13}] [expr {$y + 2.67}] [expr {$x + 0.13}] [expr {$y + 2.93}]
        }
        titlo::net x${u}p m2 -3.8 [expr {$y + 2.2}] -2.0 [expr {$y + 5.8}]
        titlo::net x${u}n m2 2.0 [expr {$y + 2.2}] 3.8 [expr {$y + 5.8}]
    }
    # t_p and t_n buses (m3), gate lines and xb lines up to the fan-out tracks
    set yf0 [expr {$ytop + 1.2}]
    titlo::rect m3 -13.7 0.5 -11.7 [expr {$ytop - 0.5}]
    titlo::rect m3 11.7 0.5 13.7 [expr {$ytop - 0.5}]
    foreach b {3 2 1 0} {
        set yg [expr {$yf0 + 0.8 * (3 - $b)}]
        set yx [expr {$yf0 + 0.8 * (7 - $b)}]
        set g [dict get $gx $b]
        titlo::rect m3 [expr {$g - 0.2}] 0.55 [expr {$g + 0.2}] [expr {$yg + 0.25}]
        titlo::net g$b m3 [expr {$g - 0.2}] [expr {$yg - 1.0}] [expr {$g + 0.2}] [expr {$yg - 0.6}]
        set d [dict get $xbd $b]
        foreach sx {-1 1} {
            titlo::rr m3 [expr {$sx * ($d - 0.2)}] 1.4 [expr {$sx * ($d + 0.2)}] [expr {$yx + 0.25}]
        }
        foreach sx {-1 1} {
            titlo::net xb$b m3 [expr {$sx * ($d - 0.2)}] [expr {$yx - 1.0}] [expr {$sx * ($d + 0.2)}] [expr {$yx - 0.6}]
        }
    }

    # Drivers: four bit columns of 16.3 um (b3 on the left), then the vg divider.
    set yL [expr {$ytop + 24.6}]          ;# top ring line of the driver region
    titlo::ptap_ring [expr {-$X}] $ytop $X $yL
    set ya [expr {$ytop + 8.0}]           ;# band A (gates): b bb gb g, 0.8 um apart
    set yd [expr {$ytop + 12.0}]          ;# diffusion bottoms
    set yb [expr {$ytop + 17.6}]          ;# band B: bb gb g xb (a bit's), ct vdd vg vss (all)
    foreach {n k} {ct 4 vdd 5 vg 6 vss 7} {
        set yy [expr {$yb + 0.8 * $k}]
        titlo::rect m2 -45.6 [expr {$yy - 0.2}] 45.6 [expr {$yy + 0.2}]
        set yt($n) $yy
    }
    titlo::net vg m2 -45.6 [expr {$yt(vg) - 0.2}] 45.6 [expr {$yt(vg) + 0.2}]
    set pch {1.055 4.465 7.875}
    set nch {9.8 11.1 12.4 13.7 15.0}
    foreach b {3 2 1 0} {
        set bx [expr {-44.5 + (3 - $b) * 16.3}]
        set yA [dict create b $ya bb [expr {$ya + 0.8}] gb [expr {$ya + 1.6}] g [expr {$ya + 2.4}]]
        set yB [dict create bb $yb gb [expr {$yb + 0.8}] g [expr {$yb + 1.6}] xb [expr {$yb + 2.4}] \
            ct $yt(ct) vdd $yt(vdd) vg $yt(vg) vss $yt(vss)]
        foreach n {b bb gb g} {
            set yy [dict get $yA $n]
            titlo::rect m2 [expr {$bx - 0.1}] [expr {$yy - 0.2}] [expr {$bx + 15.6}] [expr {$yy + 0.2}]
        }
        foreach n {bb gb g xb} {
            set yy [dict get $yB $n]
            titlo::rect m2 [expr {$bx - 0.1}] [expr {$yy - 0.2}] [expr {$bx + 15.6}] [expr {$yy + 0.2}]
        }
        # pfets (own n-well and n-tap ring, ring and source joined): P1 vdd, P2 and P3 vg
        foreach c $pch w {1 1 4} src {vdd vg vg} drn {bb gb g} gate {b b gb} i {1 2 3} {
            set x [expr {$bx + $c}]
            titlo::dev pfet_01v8 b${b}p$i [expr {$x - 1.055}] [expr {$yd - 1.1}] "" w $w l 0.15 nf 1 m 1 \
                guard 1 topc 0 botc 1 viagl 100 viagr 100 viagt 0 viagb 0 viasrc 100 viadrn 100 viagate 100
            titlo::rect m1 [expr {$x - 0.905}] [expr {$yd + $w + 0.2}] [expr {$x - 0.09}] [expr {$yd + $w + 0.45}]
            titlo::tie $x $yd $yB $yA $src $drn $gate 0.205
        }
        # nfets: N1 b->bb, N2 b->gb, N3 gb->g, N4 ct pull-up (gate bb), N5 xb pull-down (gate g)
        foreach c $nch w {0.5 0.5 2 0.42 0.42} src {vss vss vss xb vss} drn {bb gb g ct xb} \
            gate {b b gb bb g} i {1 2 3 4 5} {
            set x [expr {$bx + $c}]
            titlo::dev nfet_01v8 b${b}n$i [expr {$x - 0.365}] [expr {$yd - 0.44}] "" w $w nf 1 {*}$fet
            titlo::tie $x $yd $yB $yA $src $drn $gate 0.16
        }
        # m3 jumpers: bb and gb between the bands; g from its fan track through both bands; xb from
        # its fan track to band B
        set yg [expr {$yf0 + 0.8 * (3 - $b)}]
        set yx [expr {$yf0 + 0.8 * (7 - $b)}]
        foreach n {bb gb g xb} lx {5.0 5.8 3.4 4.2} y0 [list [dict get $yA bb] [dict get $yA gb] $yg $yx] {
            set x [expr {$bx + $lx}]
            set y1 [dict get $yB $n]
            titlo::rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] [expr {$y1 + 0.25}]
            titlo::rect via2 [expr {$x - 0.14}] [expr {$y0 - 0.14}] [expr {$x + 0.14}] [expr {$y0 + 0.14}]
            titlo::rect via2 [expr {$x - 0.14}] [expr {$y1 - 0.14}] [expr {$x + 0.14}] [expr {$y1 + 0.14}]
            if {$n eq "g"} {
                set y2 [dict get $yA g]
                titlo::rect via2 [expr {$x - 0.14}] [expr {$y2 - 0.14}] [expr {$x + 0.14}] [expr {$y2 + 0.14}]
            }
        }
        # fan-out tracks (m2): gate line to this bit's g jumper; both xb lines to its xb jumper
        set xg [dict get $gx $b]
        set xj [expr {$bx + 3.4}]
        titlo::rect m2 [expr {min($xg, $xj) - 0.25}] [expr {$yg - 0.2}] [expr {max($xg, $xj) + 0.25}] [expr {$yg + 0.2}]
        titlo::rect via2 [expr {$xg - 0.14}] [expr {$yg - 0.14}] [expr {$xg + 0.14}] [expr {$yg + 0.14}]
        set d [dict get $xbd $b]
        set xj [expr {$bx + 4.2}]
        titlo::rect m2 [expr {min(-$d, $xj) - 0.25}] [expr {$yx - 0.2}] [expr {max($d, $xj) + 0.25}] [expr {$yx + 0.2}]
        foreach x [list [expr {-$d}] $d] {
            titlo::rect via2 [expr {$x - 0.14}] [expr {$yx - 0.14}] [expr {$x + 0.14}] [expr {$yx + 0.14}]
        }
        set yy [dict get $yA b]
        titlo::net bb$b m2 [expr {$bx - 0.1}] [expr {$ya + 0.6}] [expr {$bx + 15.6}] [expr {$ya + 1.0}]
        titlo::net gb$b m2 [expr {$bx - 0.1}] [expr {$ya + 1.4}] [expr {$bx + 15.6}] [expr {$ya + 1.8}]
        # bit-line MIM above the bit, its top plate down to the b track on m4
        set xc [expr {$bx + 8.15}]
        titlo::dev cap_mim_m3_1 b${b}c [expr {$xc - 5.93}] [expr {$yL + 1.0}] "" w 10 l 10
        set xm [expr {$bx + 2.6}]
        titlo::rect m4 [expr {$xm - 0.25}] [expr {$yy - 0.25}] [expr {$xm + 0.25}] [expr {$yL + 2.0}]
        titlo::stack [expr {$xm - 0.45}] $yy 2 4
        titlo::pin b$b [expr {6 - $b}] m2 [expr {$bx + 6.5}] [expr {$yy - 0.2}] [expr {$bx + 9.0}] [expr {$yy + 0.2}]
    }
    # vg divider: 6 um (vdd to vg) and 150 um (vg to vss, 20 fingers of 7.6 um), ends up top
    titlo::dev res_high_po_0p35 rvb [expr {29.56 - 8.06}] [expr {$yd + 4.74 - 7.6}] upsidedown \
        w 0.35 l 7.6 nx 20 snake 1 guard 0
    titlo::dev res_high_po_0p35 rvt 40.41 [expr {$yd + 4.74 - 5.0}] upsidedown w 0.35 l 5 nx 2 snake 1 guard 0
    set yr [expr {$yd + 4.74}]
    foreach xt {21.675 37.445 40.585 41.415} xs {20.9 38.3 39.8 42.2} n {vg vss vdd vg} {
        set xm [expr {$xs + ($xs < $xt ? 0.2 : -0.2)}]
        titlo::rr li $xs [expr {$yr - 1.2}] $xt [expr {$yr - 0.5}]
        titlo::rr mcon [expr {$xm - 0.085}] [expr {$yr - 1.05}] [expr {$xm + 0.085}] [expr {$yr - 0.65}]
        titlo::rect m1 [expr {$xm - 0.145}] [expr {$yr - 1.11}] [expr {$xm + 0.145}] [expr {$yt($n) + 0.2}]
        titlo::rect via1 [expr {$xm - 0.13}] [expr {$yt($n) - 0.13}] [expr {$xm + 0.13}] [expr {$yt($n) + 0.13}]
    }

    # MIM region: one m3 plane at vss under the bit-line and vg MIMs, tied to the ring line below
    # it and to the vss track.
    set yT [expr {$yL + 34.2}]
    titlo::ptap_ring [expr {-$X}] $yL $X $yT
    titlo::rect m3 -45.4 [expr {$yL - 0.3}] 45.4 [expr {$yT - 0.4}]
    titlo::rect m1 -45.0 [expr {$yL - 0.18}] 45.0 [expr {$yL + 0.18}]
    foreach x {-43.0 -20.0 0.0 20.0 43.0} {
        titlo::rect m2 [expr {$x - 0.7}] [expr {$yt(vss) - 0.2}] [expr {$x + 0.25}] [expr {$yL + 0.25}]
        titlo::stack [expr {$x - 0.45}] $yL 1 3
    }
    foreach xc {-33.57 -10.31} xv {-28.2 -11.9} i {1 2} {
        titlo::dev cap_mim_m3_1 cvg$i [expr {$xc - 10.93}] [expr {$yL + 12.8}] "" w 20 l 20
        titlo::rect m4 [expr {$xv - 0.25}] [expr {$yt(vg) - 0.25}] [expr {$xv + 0.25}] [expr {$yL + 14.0}]
        titlo::stack [expr {$xv - 0.45}] $yt(vg) 2 4
    }

    # Ports on metal, in the schematic's order (b3..b0 above).
    titlo::pin t_p 1 m3 -13.7 0.5 -11.7 2.5
    titlo::pin t_n 2 m3 11.7 0.5 13.7 2.5
    titlo::pin ct 7 m2 -45.0 [expr {$yt(ct) - 0.2}] -42.0 [expr {$yt(ct) + 0.2}]
    titlo::pin vdd 8 m2 -45.0 [expr {$yt(vdd) - 0.2}] -42.0 [expr {$yt(vdd) + 0.2}]
    titlo::pin vss 9 m1 [expr {-$X - 0.1}] 4.0 [expr {-$X + 0.1}] 6.0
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

foreach cell {pair bank} {
    titlo::$cell
    titlo::write titlo_$cell
}
quit -noprompt

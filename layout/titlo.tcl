# Titlo: the drawn cells, one Magic Tcl script (plain Magic commands and the kit's generators).
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/titlo.tcl
# Writes build/layout/CELL.mag (with the generated device cells beside it) and CELL.gds.
# Drawn: titlo_pair, titlo_bank, titlo_var, titlo_tail, and titlo_core, which places the four with
# the fixed tank MIM and wires them (called last).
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

# One n-well tap: n+ diffusion w wide (0.50 um unless given; 0.25 um is the least about its 0.17 um
# contact), from y0 to y1, contacted along its length up to an m1 stripe.
proc titlo::ntap {xc y0 y1 {w 0.5}} {
    titlo::rect nsd [expr {$xc - $w / 2.0}] $y0 [expr {$xc + $w / 2.0}] $y1
    titlo::rect li [expr {$xc - 0.085}] [expr {$y0 + 0.04}] [expr {$xc + 0.085}] [expr {$y1 - 0.04}]
    titlo::rect nsc [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
    titlo::rect mcon [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
    titlo::rect m1 [expr {$xc - 0.13}] [expr {$y0 + 0.06}] [expr {$xc + 0.13}] [expr {$y1 - 0.06}]
}

# titlo_var: three gate segments a side, stacked in bands from the bottom (vb2, vb3, vb4), each
# band mirror-symmetric about the tank's axis (x = 0): t_p's half on the left, t_n's on the right.
# A half band, from the axis out: the segment's poly bias resistor (vertical), its pfet block, its
# MIM (bottom plate on the tank, as in the schematic), the tank bus (m3, the cell's outer edge). A
# block is rows of instances (W 8 = two 4 um fingers, L 0.5: S G D G S), each between two n+ taps
# 0.25 um wide, 0.27 um from its outer sources (diff/tap.3): a tap beside every finger. Not butted:
# the sources are on vb1 and the taps on vtune, and the silicide over a butted p+/n+ edge would
# join the two. The well path is the one the schematic's RW assumes (cells/gen/gen_var.py): 0.29 um
# under the outer source + the 0.27 um gap + L/3 to the gate's centroid, 4 um wide a finger.
# Rows share their gate-contact rows (poly heads 0.32 um from either diffusion edge), so every
# finger is contacted at both ends: about 32 Ohm a finger (48 Ohm/sq, 8 squares, R/12), 0.7 Ohm a
# 22-instance half segment. Per row: sources and drains (vb1) by via1 to an m2 strap at the row's
# bottom; taps (vtune) by via1 to an m2 strap over the rest and by via2 to an m3 strap; both cross
# the axis, so the well's RF current runs from a half block to its mirror image in about 0.06 Ohm a
# segment. Gate-contact rows: an m1 strap, via stacks every instance on m2 and m3 pads (continuous
# straps there, nearer the row straps, put 16 fF more on g2p), an m4 strip, all joined to the
# MIM's top plate by an m4 bridge the band's height: about 0.1 Ohm. These hand estimates, about a
# fifth of RW's 4.5 Ohm a half segment, are in neither the model (rgatemod 0) nor the
# capacitance-only extraction. Bias lines (m1) run up the axis in mirrored pairs, the one that ends
# lowest outermost, so each resistor reaches its own with a straight m1 stub; vtune on the axis;
# the pairs meet on m2 at the bottom edge, where the ports are.
# Extracted (signoff sim signoff/titlo_var.toml var_cv, and with --schematic, per side): C at 0.3 /
# 0.9 / 1.5 V 893 / 659 / 457 fF at tt (schematic 816 / 571 / 356), KVCO ratio 1.77 / 1.64 / 2.24
# at tt / ss_cold / ff_hot (schematic 1.73 / 1.61 / 2.17). The wiring a side: 115 fF from the gates
# to vtune, vb1 and the substrate (g2p 47: the generator's contacts beside the gates 20 fF to vb1,
# the poly heads and straps over the well 23 fF to vtune), 80 fF from the gates to the tank (the
# MIMs' own m4), 27 fF from the tank to the substrate and vtune. The extraction has no well
# resistance, so its branch Q (36 to 113 at tt) is not the schematic's with RW (19 to 22 at tt, 18
# to 26 over the three corners: var_cv's deck on build/sch/titlo_var.spice, run by hand).
proc titlo::var {} {
    set P 2.66              ;# instance pitch: 1.87 um of diffusion, 0.27 um either side, a 0.25 um tap
    set RP 4.64             ;# row pitch: 4 um fingers + the shared gate-contact row (2 x 0.32)
    set xt0 4.75            ;# first tap's inner edge, from the axis
    set fet {w 4 l 0.5 nf 2 m 1 guard 0 topc 1 botc 1 viasrc 100 viadrn 100 viagate 100}
    # per segment from the bottom: gate tap, instances per row (from the bottom, 22, 12, 20 in all),
    # MIM side, resistor length, the gate-contact row its top head meets, its bias line's x
    set segs {
        2 {6 5 6 5} 18.6  6.8 2 2.7
        3 {4 4 4}   13.7 12.4 3 2.1
        4 {5 5 5 5} 17.7  7.4 4 1.5
    }
    set ybot -3.0           ;# bottom edge: ports
    set ctop {}

    cellname create titlo_var
    load titlo_var
    tech unlock *
    snap internal

    set y0 0.0
    foreach {k rows cc rl ig xv} $segs {
        set nr [llength $rows]
        set nmax [tcl::mathfunc::max {*}$rows]
        set yd0 [expr {$y0 + 1.12}]                ;# row 0's diffusion bottom
        set y1 [expr {$yd0 - 0.32 + $nr * $RP + 0.8}]    ;# band top
        set xbo [expr {$xt0 + $nmax * $P + 0.25}]   ;# block's outer tap edge
        # rows: straps across the axis (vb1 m2 at the bottom, vtune m2 and m3 over the rest)
        for {set r 0} {$r < $nr} {incr r} {
            set yb [expr {$yd0 + $r * $RP}]
            set xo [expr {$xt0 + [lindex $rows $r] * $P + 0.34}]   ;# covers the outer tap's via1
            titlo::rect m2 [expr {-$xo}] [expr {$yb + 0.35}] $xo [expr {$yb + 0.95}]
            titlo::rect m2 [expr {-$xo}] [expr {$yb + 1.25}] $xo [expr {$yb + 3.65}]
            titlo::rect m3 [expr {-$xo}] [expr {$yb + 0.6}] $xo [expr {$yb + 3.4}]
            titlo::rect via1 -0.13 [expr {$yb + 1.35}] 0.13 [expr {$yb + 3.55}]
            foreach x {-0.9 0.9} {
                titlo::rect via1 [expr {$x - 0.13}] [expr {$yb + 0.4}] [expr {$x + 0.13}] [expr {$yb + 0.9}]
            }
        }
        foreach sx {-1 1} side {p n} {
            titlo::rr nwell [expr {$sx * ($xt0 - 0.3)}] $y0 [expr {$sx * ($xbo + 0.3)}] $y1
            for {set r 0} {$r < $nr} {incr r} {
                set yb [expr {$yd0 + $r * $RP}]
                set n [lindex $rows $r]
                for {set j 0} {$j <= $n} {incr j} {
                    titlo::ntap [expr {$sx * ($xt0 + 0.125 + $j * $P)}] $yb [expr {$yb + 4.0}] 0.25
                    titlo::rr via1 [expr {$sx * ($xt0 - 0.005 + $j * $P)}] [expr {$yb + 1.35}] \
                        [expr {$sx * ($xt0 + 0.255 + $j * $P)}] [expr {$yb + 3.55}]
                }
                for {set j 0} {$j < $n} {incr j} {
                    set cx [expr {$xt0 + 1.455 + $j * $P}]
                    # the generator's box corner lies 1.115 (x) and 2.5 (y) from the centre, plus
                    # the 0.265 that titlo::dev adds for a pfet
                    titlo::dev pfet_01v8 v${k}${side}${r}_$j [expr {$sx * $cx - 1.38}] [expr {$yb - 0.765}] "" {*}$fet
                    # flattened in place: Magic then writes the implants of the taps and the
                    # sources 0.27 um beside them from one cell's paint
                    flatten -doinplace v${k}${side}${r}_$j
                    foreach dx {-0.79 0 0.79} {
                        set x [expr {$sx * ($cx + $dx)}]
                        titlo::rect m1 [expr {$x - 0.13}] [expr {$yb + 0.35}] [expr {$x + 0.13}] [expr {$yb + 0.95}]
                        titlo::rect via1 [expr {$x - 0.13}] [expr {$yb + 0.4}] [expr {$x + 0.13}] [expr {$yb + 0.9}]
                    }
                    titlo::rect via2 [expr {$sx * $cx - 0.14}] [expr {$yb + 1.5}] [expr {$sx * $cx + 0.14}] [expr {$yb + 3.3}]
                }
            }
            # gate-contact rows: m1 strap, via1 via2 via3 staggered 0.45 um on m2 and m3 pads, m4 strip
            for {set i 0} {$i <= $nr} {incr i} {
                set yh [expr {$yd0 - 0.32 + $i * $RP}]
                set n [tcl::mathfunc::max [lindex $rows [expr {max($i - 1, 0)}]] [lindex $rows [expr {min($i, $nr - 1)}]]]
                set xo [expr {$xt0 + $n * $P + 0.25}]
                set xi [expr {$i == $ig ? 3.425 : $xt0}]
                titlo::rr m1 [expr {$sx * $xi}] [expr {$yh - 0.165}] [expr {$sx * $xo}] [expr {$yh + 0.165}]
                titlo::rr m4 [expr {$sx * $xt0}] [expr {$yh - 0.25}] [expr {$sx * $xbo}] [expr {$yh + 0.25}]
                for {set j 0} {$j < $n} {incr j} {
                    set cx [expr {$xt0 + 1.455 + $j * $P}]
                    titlo::rr m2 [expr {$sx * ($cx - 0.62)}] [expr {$yh - 0.165}] [expr {$sx * ($cx + 0.24)}] [expr {$yh + 0.165}]
                    titlo::rr m3 [expr {$sx * ($cx - 0.24)}] [expr {$yh - 0.165}] [expr {$sx * ($cx + 0.66)}] [expr {$yh + 0.165}]
                    foreach v {via1 via2 via3} dx {-0.45 0 0.45} h {0.13 0.14 0.16} {
                        set x [expr {$sx * ($cx + $dx)}]
                        titlo::rect $v [expr {$x - $h}] [expr {$yh - $h}] [expr {$x + $h}] [expr {$yh + $h}]
                    }
                }
            }
            # MIM (bottom plate on the tank bus, top plate by an m4 bridge to the gate rows)
            set yc [expr {($y0 + $y1) / 2.0}]
            set xm [expr {$xbo + 1.3}]     ;# capm 1.41 um from the row straps' m3 (capm.11: 1.34)
            set bw [expr {$cc + 1.86}]
            titlo::dev cap_mim_m3_1 c${k}$side [expr {$sx > 0 ? $xm : -$xm - $bw}] [expr {$yc - $cc / 2.0 - 0.2}] \
                [expr {$sx < 0 ? "sideways" : ""}] w $cc l $cc
            titlo::rr m4 [expr {$sx * ($xbo - 0.5)}] [expr {$yd0 - 0.62}] [expr {$sx * ($xm + 0.9)}] [expr {$yd0 - 0.02 + $nr * $RP}]
            lappend ctop [list $sx [expr {$xm + $bw}] [expr {$yc - $cc / 2.0 - 0.2}] [expr {$yc + $cc / 2.0 + 0.2}]]
            titlo::net g${k}$side m4 [expr {$sx * $xbo}] [expr {$yc - 0.3}] [expr {$sx * ($xbo + 0.6)}] [expr {$yc + 0.3}]
            # bias resistor: top head on gate-contact row ig, bottom head by an m1 stub to vb_k
            set yh [expr {$yd0 - 0.32 + $ig * $RP}]
            set c [expr {$yh - $rl / 2.0 - 1.0}]
            titlo::dev res_high_po_0p35 r${k}$side [expr {$sx * 3.55 - 0.175}] [expr {$c - $rl / 2.0 - 2.08}] "" \
                w 0.35 l $rl nx 1 guard 0
            set ys [expr {$yh - $rl - 2.0}]
            titlo::rr m1 [expr {$sx * ($xv - 0.15)}] [expr {$ys - 0.15}] [expr {$sx * 3.675}] [expr {$ys + 0.15}]
            set stub($k) $ys
        }
        set y0 $y1
    }
    set ytop $y0

    # tank buses (m3) and the MIMs' bottom plates out to them
    set xb 0
    foreach e $ctop { set xb [expr {max($xb, [lindex $e 1])}] }
    foreach e $ctop {
        lassign $e sx xr ya yb
        titlo::rr m3 [expr {$sx * ($xr - 0.2)}] $ya [expr {$sx * $xb}] $yb
    }
    foreach sx {-1 1} {
        titlo::rr m3 [expr {$sx * $xb}] $ybot [expr {$sx * ($xb + 3.0)}] $ytop
    }

    # bias lines up the axis (m1), joined on m2 at the bottom edge
    titlo::rect m1 -0.3 $ybot 0.3 $ytop
    foreach {n x ye yj} [list vb1 0.9 $ytop -0.8 vb4 1.5 [expr {$stub(4) + 0.15}] -1.4 \
        vb3 2.1 [expr {$stub(3) + 0.15}] -2.0 vb2 2.7 [expr {$stub(2) + 0.15}] -2.6] {
        foreach sx {-1 1} {
            titlo::rr m1 [expr {$sx * ($x - 0.15)}] $ybot [expr {$sx * ($x + 0.15)}] $ye
            titlo::rr via1 [expr {$sx * ($x - 0.13)}] [expr {$yj - 0.13}] [expr {$sx * ($x + 0.13)}] [expr {$yj + 0.13}]
        }
        titlo::rect m2 [expr {-$x - 0.2}] [expr {$yj - 0.15}] [expr {$x + 0.2}] [expr {$yj + 0.15}]
    }

    # ports on metal at the cell's edges, in the schematic's order
    titlo::pin t_p 1 m3 [expr {-$xb - 3.0}] $ybot [expr {-$xb}] [expr {$ybot + 3.0}]
    titlo::pin t_n 2 m3 $xb $ybot [expr {$xb + 3.0}] [expr {$ybot + 3.0}]
    titlo::pin vtune 3 m1 -0.3 $ybot 0.3 [expr {$ybot + 0.5}]
    foreach n {vb1 vb2 vb3 vb4} x {0.9 2.7 2.1 1.5} i {4 5 6 7} {
        titlo::pin $n $i m1 [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] [expr {$ybot + 0.5}]
    }
    select clear
}

# A drawn cell's bounding box and port rectangles (um), as a dict: _bbox, then each port's name.
proc titlo::ports {cell} {
    load $cell
    select top cell
    set k [cif scale out]
    set d [dict create _bbox [lmap v [box values] {expr {$v * $k}}]]
    set p [port first]
    while {$p != -1} {
        set n [port $p name]
        findlabel $n
        dict set d $n [lmap v [box values] {expr {$v * $k}}]
        set p [port $p next]
    }
    select clear
    return $d
}

# titlo_core: the drawn blocks with the fixed tank MIM and the wiring, by hand, symmetric about the
# tank's axis (x = 0); the transformer and the feed sit above the top edge (y = 0), where their
# pins are: tank_p and tank_n on the outer tracks, g_p and g_n beside the axis, vgb and ct between.
# From the top edge down, on the axis: the pair (upside down: gates up, towards the secondary;
# drains down), the varactor (upside down: its bias pins up, into the channel under the pair), the
# fixed MIM xcfix, the bank (upside down: unit rows up, towards the tank; drivers and logic pins at
# the bottom edge). The tail is left of the varactor and the bank, its top edge under the channel,
# where s, vgb and vb1..vb4 reach it; its ports are wired from their places in the drawn titlo_tail.
# Tank: two tracks, tank_p left and tank_n right, m4 6 um wide with m5 on it, from the transformer's
# pins straight down over the varactor's tank buses (via3 along them) to the jogs above the bank,
# which run in on m4 to the bank's buses (extended up on m3) and to xcfix's plates. The width: the
# whole tank current (about 20 mA peak at 0.3 V on 2.1 pF a side) runs from the transformer's port
# to the capacitors; m4 and m5 together are about 0.018 Ohm/sq, 6 um about 0.3 Ohm over the 100 um
# to the bank, a Q of about 100 on the tank's 31 Ohm at 2.44 GHz (the inductor's is 10); wider
# tracks would add substrate capacitance for little. The pair's drains leave its buses on m3 straps
# (via2 between the units' own via1) 3 um wide outside the pair: each carries one device's current.
# Gates: m3 straps over the pair's gate buses and 1.4 um risers to the top edge (they carry the gate
# capacitance's current only, about 1 mA). The tail node s: an m3 strap over the pair's source bus,
# 3.8 um (the pair's 2.2 mA and its 2f0 ripple), out to the left; the pair's vss leaves on the
# mirror-image strap to the right, to the vss column. Bias lines (vb1..vb4, vtune, vgb) on m2,
# 0.4 um: they carry no current. The centre tap ct (the bank's off-state bias, microamperes) and
# the supplies run in columns right of the tank.
# All sizes in um.
proc titlo::core {} {
    set yP -12.0            ;# pair's origin (upside down)
    set yV -33.0            ;# varactor's origin (upside down): top edge at -30
    set yB -107.5           ;# bank's origin (upside down): top edge at -107.235
    set cx 0.73             ;# xcfix's cell centre: its plate (capm) centred on the axis
    set cy -98.5            ;# xcfix's centre row, between the varactor and the bank
    set wf 11.85            ;# xcfix's side (spice/titlo_core.sp)
    # the varactor's tank buses (m3, 3 um, its outer edges; t_n's pin spans the right one): the
    # tank tracks' inner edge 1.05 um inside them (the varactor's gate m4 ends 1.86 um inside)
    lassign [dict get [titlo::ports titlo_var] t_n] xv0 yv0 xv1 yv1
    set ti [expr {$xv0 - 1.05}]   ;# tank tracks' inner edge (41.67)
    set to [expr {$ti + 6.0}]     ;# and outer edge
    set xl -50.0            ;# the channel's left end: the tail's reserved place is left of it
    set ybot -340.0         ;# bottom edge (under the tail)

    cellname create titlo_core
    load titlo_core
    tech unlock *
    snap internal

    # Blocks.
    foreach {cell inst y} [list titlo_pair xpair $yP titlo_var xvar $yV titlo_bank xbank $yB] {
        box values 0 0 0 0
        getcell $cell v child 0 0 parent 0 [format %.3fum $y]
        identify $inst
    }
    titlo::dev cap_mim_m3_1 xcfix [expr {$cx - $wf / 2.0 - 0.93}] [expr {$cy - $wf / 2.0 - 0.2}] "" w $wf l $wf

    # Pair (upside down about yP): flipped rows of its buses.
    set ys  [list [expr {$yP - 4.6}] [expr {$yP - 0.4}]]
    set ydp [list [expr {$yP - 6.96}] [expr {$yP - 5.96}]]
    set ydn [list [expr {$yP - 8.46}] [expr {$yP - 7.46}]]
    set ygp [list [expr {$yP + 1.46}] [expr {$yP + 2.26}]]
    set ygn [list [expr {$yP + 2.76}] [expr {$yP + 3.56}]]
    # m3 straps over the buses; via2 at the units whose via1 is not on that bus (no stacked vias):
    # A units (u mod 4 = 0 or 3) have their via1 on d_p and g_n, B units on d_n and g_p.
    titlo::rect m3 -11.8 [lindex $ydp 0] 10.8 [lindex $ydp 1]
    titlo::rect m3 -10.8 [lindex $ydn 0] 11.8 [lindex $ydn 1]
    titlo::rect m3 -11.0 [lindex $ygp 0] 9.2 [lindex $ygp 1]
    titlo::rect m3 -9.2 [lindex $ygn 0] 11.0 [lindex $ygn 1]
    titlo::rect m3 -11.0 [lindex $ys 0] 11.0 [lindex $ys 1]
    for {set u 0} {$u < 20} {incr u} {
        set x [expr {(2 * $u - 19) * 0.55}]
        set a [expr {($u % 4 == 0) || ($u % 4 == 3)}]
        foreach yy [list $ys [expr {$a ? $ydn : $ydp}] [expr {$a ? $ygp : $ygn}]] lo {-10.7 -10.5 -10.7} hi {10.7 10.5 10.7} {
            if {$yy eq $ygp && $x > 8.8} continue
            if {$yy eq $ygn && $x < -8.8} continue
            titlo::rect via2 [expr {$x - 0.14}] [expr {[lindex $yy 0] + 0.2}] [expr {$x + 0.14}] [expr {[lindex $yy 1] - 0.2}]
        }
    }
    # drains out to the tracks, 3 um wide outside the pair, via3 onto the tracks
    set yd0 -21.0
    set yd1 [lindex $ydp 1]
    foreach sx {-1 1} {
        titlo::rr m3 [expr {$sx * 11.6}] $yd0 [expr {$sx * ($to - 0.2)}] $yd1
        titlo::rr via3 [expr {$sx * ($ti + 0.2)}] [expr {$yd0 + 0.2}] [expr {$sx * ($to - 0.4)}] [expr {$yd1 - 0.2}]
    }
    # gate risers to the top edge
    titlo::rect m3 -11.0 [lindex $ygp 0] -9.6 0.0
    titlo::rect m3 9.6 [lindex $ygn 0] 11.0 0.0
    # s out to the left (the tail), vss from the ring's right side out to the right (vss column)
    set yc0 [expr {[lindex $ys 0] + 0.4}]
    set yc1 [expr {[lindex $ys 1] - 0.4}]
    titlo::rect m3 [expr {$xl - 2.0}] $yc0 -11.0 $yc1
    titlo::rect m1 12.45 -14.75 12.95 -14.25
    titlo::stack 12.69 -14.5 1 3 1
    titlo::rect m3 12.9 $yc0 56.0 $yc1

    # Tank tracks: m4 and m5, from the top edge down to the jogs; via4 above the varactor, clear of
    # the drain straps' via3.
    set yj1 [expr {$cy + 3.0}]
    set yj0 [expr {$cy - 3.0}]
    foreach sx {-1 1} {
        titlo::rr m4 [expr {$sx * $ti}] $yj0 [expr {$sx * $to}] 0.0
        titlo::rr m5 [expr {$sx * $ti}] $yj1 [expr {$sx * $to}] 0.0
        titlo::rr via4 [expr {$sx * ($ti + 0.2)}] [expr {$yd1 + 0.5}] [expr {$sx * ($to - 0.2)}] -0.3
        titlo::rr via4 [expr {$sx * ($ti + 0.2)}] -29.5 [expr {$sx * ($to - 0.2)}] [expr {$yd0 - 0.5}]
        # over the varactor's tank bus (m3, 42.72 to 45.72 from the axis)
        titlo::rr via3 [expr {$sx * ($xv0 + 0.2)}] [expr {$yV + 2.7}] [expr {$sx * ($xv1 - 0.2)}] [expr {$yV - 55.8}]
        # jogs: m4 (and m5 outside xcfix) to the bank's buses, extended up on m3 (via3 on them)
        if {$sx < 0} {
            titlo::rr m4 [expr {-$to}] $yj0 [expr {$cx - $wf / 2.0}] $yj1
        } else {
            titlo::rr m4 [expr {$cx + $wf / 2.0 + 0.43}] $yj0 $to $yj1
        }
        titlo::rr m5 [expr {$sx * 11.7}] $yj0 [expr {$sx * $to}] $yj1
        titlo::rr via4 [expr {$sx * 11.9}] [expr {$yj0 + 0.2}] [expr {$sx * ($to - 0.2)}] [expr {$yj1 - 0.2}]
        titlo::rr m3 [expr {$sx * 11.7}] [expr {$yB - 0.7}] [expr {$sx * 13.7}] $yj1
        titlo::rr via3 [expr {$sx * 11.9}] [expr {$yj0 + 0.2}] [expr {$sx * 13.5}] [expr {$yj1 - 0.2}]
    }

    # Channel under the pair (m2): vtune and vb1..vb4 from the varactor's pins (m1 stubs up, via1),
    # vgb from the top edge (m4 down, vias to m2), all out to the left; ct from the top edge to the
    # right and down its column.
    set yv [expr {$yV + 3.0}]
    foreach n {vtune vb1 vb4 vb3 vb2} x {0.0 0.9 1.5 2.1 2.7} w {0.3 0.15 0.15 0.15 0.15} k {0 1 2 3 4} {
        set yy [expr {-23.0 - 0.8 * $k}]
        titlo::rect m1 [expr {$x - $w}] [expr {$yv - 0.5}] [expr {$x + $w}] [expr {$yy + 0.2}]
        titlo::rect via1 [expr {$x - 0.13}] [expr {$yy - 0.13}] [expr {$x + 0.13}] [expr {$yy + 0.13}]
        titlo::rect m2 [expr {$xl - 2.0}] [expr {$yy - 0.2}] [expr {$x + 0.2}] [expr {$yy + 0.2}]
        titlo::net $n m2 [expr {$xl - 2.0}] [expr {$yy - 0.2}] [expr {$xl - 1.0}] [expr {$yy + 0.2}]
        set ych($n) $yy
    }
    set yg -27.0
    titlo::rect m4 -30.5 [expr {$yg - 0.25}] -29.5 0.0
    titlo::stack -29.55 $yg 2 4 -1
    titlo::rect m2 [expr {$xl - 2.0}] [expr {$yg - 0.25}] -29.2 [expr {$yg + 0.25}]
    titlo::rect m4 29.5 [expr {$yg - 0.25}] 30.5 0.0
    titlo::stack 29.55 $yg 2 4 1
    titlo::rect m2 29.2 [expr {$yg - 0.25}] 49.6 [expr {$yg + 0.25}]
    titlo::rect via2 48.86 [expr {$yg - 0.14}] 49.14 [expr {$yg + 0.14}]
    set ych(vgb) $yg

    # Right columns: ct (m3) down to the bank's ct track; vss (m4) from the pair's strap to the bank's
    # vss track (the pair's ring and the bank's, which carry microamperes); vdd (m4) from the bank's
    # vdd track down to the bottom run; stubs on m3 to the tracks' right ends (via2).
    set yct [expr {$yB - 170.8}]
    set yvd [expr {$yB - 171.6}]
    set yvs [expr {$yB - 173.2}]
    titlo::rect m3 48.5 [expr {$yct - 0.21}] 49.5 [expr {$yg + 0.25}]
    foreach n {ct vdd vss} yy [list $yct $yvd $yvs] xc {49.0 51.5 55.0} {
        titlo::rect m3 45.0 [expr {$yy - 0.21}] [expr {$xc + 0.5}] [expr {$yy + 0.21}]
        titlo::rect via2 45.06 [expr {$yy - 0.14}] 45.34 [expr {$yy + 0.14}]
    }
    titlo::rect via3 51.14 [expr {$yvd - 0.16}] 51.86 [expr {$yvd + 0.16}]
    titlo::rect m4 54.0 [expr {$yvs - 0.5}] 56.0 [expr {$yc1}]
    titlo::rect via3 54.2 [expr {$yvs - 0.16}] 55.8 [expr {$yvs + 0.16}]
    titlo::rect m3 54.0 [expr {$yvs - 0.21}] 56.0 [expr {$yvs + 0.21}]
    titlo::rect via3 54.2 [expr {$yc0 + 0.2}] 55.8 [expr {$yc1 - 0.2}]

    # Bank's bit lines: via4 on each bit's m4 riser (the bit-line MIM's plate line), m5 down to the
    # bottom edge over the bank's MIM row.
    foreach b {3 2 1 0} {
        set xm [expr {-44.5 + (3 - $b) * 16.3 + 2.6}]
        set yv4 [expr {$yB - 166.0}]
        titlo::rect m4 [expr {$xm - 0.7}] [expr {$yv4 - 0.7}] [expr {$xm + 0.7}] [expr {$yv4 + 0.7}]
        titlo::rect via4 [expr {$xm - 0.6}] [expr {$yv4 - 0.6}] [expr {$xm + 0.6}] [expr {$yv4 + 0.6}]
        titlo::rect m5 [expr {$xm - 0.8}] $ybot [expr {$xm + 0.8}] [expr {$yv4 + 0.8}]
        set xb($b) $xm
    }

    # Ports, in the schematic's order: the transformer's and feed's on the top edge, the logic pins
    # b3..b0 on the bottom edge, the tail's (tuning, bias, enable, trim, supplies) on the left edge.
    foreach b {3 2 1 0} i {5 6 7 8} {
        titlo::pin b$b $i m5 [expr {$xb($b) - 0.8}] $ybot [expr {$xb($b) + 0.8}] [expr {$ybot + 1.6}]
    }
    titlo::pin tank_p 12 m5 [expr {-$to}] -1.6 [expr {-$ti}] 0.0
    titlo::pin tank_n 13 m5 $ti -1.6 $to 0.0
    titlo::pin ct 14 m4 29.5 -1.0 30.5 0.0
    titlo::pin g_p 15 m3 -11.0 -1.0 -9.6 0.0
    titlo::pin g_n 16 m3 9.6 -1.0 11.0 0.0
    titlo::pin vgb 17 m4 -30.5 -1.0 -29.5 0.0
    # The tail, left of the varactor and the bank, its right edge at xl and its top edge under the
    # channel; every port on its top edge. Each port rises on m3 to its own line: s to the s strap,
    # vgb and vb1..vb4 to the channel's lines (m2), vbuf, nb, en, t2..t0 and vdd to lines (m2) above
    # the channel, out to the left edge, where they are pins; vss to an m4 line out to the left edge
    # (the tail's current, 2 to 3 mA: m4 2 um wide) and to an m1 line (3 um) to the pair's ring,
    # which joins the vss of the pair and the bank (microamperes).
    set tp [titlo::ports titlo_tail]
    load titlo_core
    lassign [dict get $tp _bbox] bx0 by0 bx1 by1
    set ytt -29.0
    set dx [expr {$xl - $bx1}]
    set dy [expr {$ytt - $by1}]
    box values 0 0 0 0
    getcell titlo_tail child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    identify xtail
    set xe [expr {$bx0 + $dx - 8.0}]      ;# left edge
    set ylines {vbuf -22.2 nb -21.4 en -20.6 t2 -19.8 t1 -19.0 t0 -18.2 vdd -17.4}
    foreach {n yy} $ylines { set ych($n) $yy }
    set ych(vss) -28.1
    foreach n {s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd vss} {
        lassign [dict get $tp $n] p0 q0 p1 q1
        set x [expr {($p0 + $p1) / 2.0 + $dx}]
        set yp [expr {$q1 + $dy}]
        if {$n eq "s"} {
            # the DAC's drain track (m2): via2 on it, m3 up to the s strap, which runs out to here
            titlo::rect m3 [expr {$x - 1.5}] [expr {$yp - 1.0}] [expr {$x + 1.5}] $yc1
            titlo::rect via2 [expr {$x - 1.3}] [expr {$yp - 0.9}] [expr {$x + 1.3}] [expr {$yp - 0.3}]
            titlo::rect m3 [expr {$x - 1.5}] $yc0 -11.0 $yc1
            continue
        }
        if {$n eq "vss"} {
            titlo::rect m3 [expr {$x - 0.5}] [expr {$yp - 0.5}] [expr {$x + 0.5}] -21.0
            titlo::rect m4 $xe [expr {$ych(vss) - 1.0}] [expr {$x + 0.5}] [expr {$ych(vss) + 1.0}]
            titlo::rect via3 [expr {$x - 0.34}] [expr {$ych(vss) - 0.8}] [expr {$x + 0.34}] [expr {$ych(vss) + 0.8}]
            titlo::rect m1 [expr {$x - 0.5}] -23.0 -12.51 -20.0
            titlo::rect via2 [expr {$x - 0.14}] -21.64 [expr {$x + 0.14}] -21.36
            titlo::rect m2 [expr {$x - 0.5}] -21.9 [expr {$x + 0.5}] -20.8
            titlo::rect via1 [expr {$x - 0.13}] -21.23 [expr {$x + 0.13}] -20.97
            titlo::rect m1 -12.87 -23.0 -12.51 -20.2
            continue
        }
        set yy $ych($n)
        titlo::rect m3 [expr {$x - 0.2}] [expr {$yp - 0.5}] [expr {$x + 0.2}] [expr {$yy + 0.2}]
        titlo::rect via2 [expr {$x - 0.14}] [expr {$yy - 0.14}] [expr {$x + 0.14}] [expr {$yy + 0.14}]
        if {[lsearch {vgb vb1 vb2 vb3 vb4} $n] >= 0} {
            # the channel's line (from the varactor, or vgb's from the top edge) runs out to here
            titlo::rect m2 [expr {$x - 0.3}] [expr {$yy - 0.2}] [expr {$xl - 1.0}] [expr {$yy + 0.2}]
        } else {
            titlo::rect m2 $xe [expr {$yy - 0.2}] [expr {$x + 0.3}] [expr {$yy + 0.2}]
        }
    }
    titlo::rect m2 $xe [expr {$ych(vtune) - 0.2}] [expr {$xl - 1.0}] [expr {$ych(vtune) + 0.2}]
    titlo::net s m3 -40.0 $yc0 -39.0 $yc1
    foreach n {vb1 vb2 vb3 vb4} { titlo::net $n m2 -60.0 [expr {$ych($n) - 0.2}] -59.0 [expr {$ych($n) + 0.2}] }

    # vdd: the bank's (its drivers, microamperes) joins the tail's line at the left edge: its column
    # down to a bottom run (m4), up the left edge on m5 (over the vss line), vias down to the line.
    set yr [expr {$ybot + 2.5}]
    titlo::rect m4 51.0 [expr {$yr - 0.5}] 52.0 [expr {$yvd + 0.5}]
    set xv [expr {$xe - 2.5}]
    titlo::rect m4 [expr {$xv - 0.8}] [expr {$yr - 0.5}] 52.0 [expr {$yr + 0.5}]
    titlo::rect m4 [expr {$xv - 0.8}] [expr {$yr - 0.8}] [expr {$xv + 0.8}] [expr {$yr + 0.8}]
    titlo::rect via4 [expr {$xv - 0.6}] [expr {$yr - 0.6}] [expr {$xv + 0.6}] [expr {$yr + 0.6}]
    titlo::rect m5 [expr {$xv - 0.8}] [expr {$yr - 0.8}] [expr {$xv + 0.8}] [expr {$ych(vdd) + 0.8}]
    titlo::rect m4 [expr {$xv - 0.8}] [expr {$ych(vdd) - 0.8}] [expr {$xv + 0.8}] [expr {$ych(vdd) + 0.8}]
    titlo::rect via4 [expr {$xv - 0.6}] [expr {$ych(vdd) - 0.6}] [expr {$xv + 0.6}] [expr {$ych(vdd) + 0.6}]
    titlo::stack [expr {$xv + 0.9}] $ych(vdd) 2 4 -1
    titlo::rect m2 [expr {$xv + 0.6}] [expr {$ych(vdd) - 0.25}] $xe [expr {$ych(vdd) + 0.25}]
    set xe [expr {$xv - 1.0}]
    foreach {n i} {vtune 3 en 4 t2 9 t1 10 t0 11 vbuf 19 nb 20} {
        titlo::pin $n $i m2 $xe [expr {$ych($n) - 0.2}] [expr {$xe + 1.0}] [expr {$ych($n) + 0.2}]
    }
    foreach n {vtune en t2 t1 t0 vbuf nb} {
        titlo::rect m2 $xe [expr {$ych($n) - 0.2}] [expr {$xe + 4.0}] [expr {$ych($n) + 0.2}]
    }
    titlo::rect m4 $xe [expr {$ych(vss) - 1.0}] [expr {$xe + 4.0}] [expr {$ych(vss) + 1.0}]
    titlo::pin vdd 1 m5 [expr {$xv - 0.8}] [expr {$yr - 0.8}] [expr {$xv + 0.8}] [expr {$yr + 0.8}]
    titlo::pin vss 2 m4 $xe [expr {$ych(vss) - 1.0}] [expr {$xe + 1.0}] [expr {$ych(vss) + 1.0}]
    titlo::pin s 18 m3 -40.0 $yc0 -39.0 $yc1
    select clear
}

# titlo_tail: every device of cells/titlo_tail.sch in hand-placed rows, each row between two bands of
# straight m2 tracks, one a net: the gates and the resistors' lower heads run down to the band below,
# sources, drains, taps and upper heads up to the band above (an m1 stripe and a via1 each). Every
# track runs left to its net's m3 spine, in the columns left of the rows (via2 where a track meets
# its own spine; via3 where a MIM's m4 line does); nets whose spans lie apart share a column. The
# MIMs lie over the rows on one m3 plane at vss: their top plates reach the spines on m4 lines in
# channels under each MIM row.
# Rows from the bottom: resistors (long ones in bars of at most 60 um in series, joined by m1 straps;
# the two ladders RP and RT and the nine-copy precharge string RQ side by side), the lvt nfet
# switches, the lvt pfet switches, the ladder's pfet mirror (L 1), the pfet mirror of MP2
# (L 0.5), the small pfets, the small nfets; above the MIMs, the tail DAC. Its rows are interleaved,
# with dummies at the ends: the DAC units and their reference MTD common-centroid about MTD, the
# pfet current sources (copies of MP2, W 8 a finger) about MP2, MLR and MLT (the two equal ladder
# feeds) alternating about MLD.
# Ports, all on the top edge (y 292.1): s on the DAC's drain track (m2, 2 um, its label at x 40 to
# 44; the track spans the DAC), the rest on the tops of their m3 spines left of the rows (0.4 um
# wide), from the left: vgb at x -42.5, vbuf -40.9, nb -39.3, en -36.1, vb1 -33.7, t0 -32.9,
# vb2 -32.1, t1 -30.5, vb3 -28.9, t2 -27.3, vb4 -25.7, vdd -4.9 (1 um), vss -3.0 (2 um, the MIM
# plane's edge). The cell spans x -45.95 to 129.32, y 0 to 292.06.
# Extracted (signoff run signoff/titlo_tail.toml, bench tail_dac, s at 0.25 V): the tail current at
# code 4 is 1.585 / 1.353 / 1.974 mA at tt / ss_cold / ff_hot (schematic 1.580 / 1.386 / 1.950), the
# DAC's reach from code 4 21.40 / 21.43 / 21.44% (schematic 21.43 / 21.32 / 21.46). Wiring: 6.5 pF
# in all, most of it the taps' (567 to 608 fF each, to vss: the CF columns' m4 over the plane and the
# long vb spines; 6% on CF), ng 213 fF (CNG 1.9 pF), the bit lines g0..g2 130 to 151 fF (CG 0.2 pF),
# vgb 208, y and z 96, x and zg 53, s 72 fF. Capacitance only: no wire resistance is extracted.
# 175.3 x 292.1 um (51,189 um2; the MIMs alone, bounding boxes and gaps, 128 x 272 um).
namespace eval titlo {
    variable tk {}          ;# terminals on tracks: {net y x}
    variable tm {}          ;# MIM top-plate lines (m4): {net y x_max}
}

# Resistor bar length for n bars in series: LVS adds the bars' lengths (within 1% of the schematic's
# L). Each bar brings the model's two end contacts (about 0.96 kOhm a bar at tt, 27 C): n - 1 more
# than the schematic's resistor, 1.6% of RZ, 1.8% of RF, 2.2% of RD, 1.9% of RD2.
proc titlo::tbar {l n} {
    return [expr {round(1000.0 * $l / $n) / 1000.0}]
}

# One MOS from the kit's generator: bounding box's left at xl, diffusion's bottom at yb (the
# generator's box starts 0.44 um under an nfet's diffusion and at a pfet's n-well, 0.5 um under it
# and 0.18 um beside it). Returns the first S/D contact's x, the finger pitch and the right edge.
proc titlo::tmos {kind inst xl yb w l nf} {
    set p [expr {$l < 0.26 ? ($nf == 1 ? 0.44 : 0.55) : $l + 0.29}]
    set m [expr {[string match pfet* $kind] ? 0.325 : 0.145}]
    set y [expr {$yb - ([string match pfet* $kind] ? 0.5 : 0.44)}]
    box values [format %.3fum $xl] [format %.3fum $y] [format %.3fum $xl] [format %.3fum $y]
    set a [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100]
    if {$l < 0.26} { lappend a min_effl 0.26 min_allc 0 }
    magic::gencell sky130::sky130_fd_pr__$kind $inst {*}$a
    return [list [expr {$xl + $m}] $p [expr {$xl + 2 * $m + $nf * $p}]]
}

# A terminal: an m1 stripe from y0 to its net's track at yt, a via1 there, and the track's extent.
proc titlo::tterm {x y0 net band} {
    variable tk
    set yt [dict get $band $net]
    titlo::rr m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$yt + ($yt > $y0 ? 0.2 : -0.2)}]
    titlo::rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    lappend tk [list $net $yt $x]
}

# A well tap in a row: 0.5 um of n+ (pfet rows, on vdd) or p+ (on vss), contacted along its height
# ht from the diffusions' bottom yb, an m1 stripe up to its track; x is its left clearance.
proc titlo::ttap {x yb ht pw up} {
    set xt [expr {$x + 0.65}]
    if {$pw} {
        titlo::ntap $xt $yb [expr {$yb + $ht}]
        titlo::tterm $xt [expr {$yb + 0.2}] vdd $up
        return
    }
    titlo::rect psd [expr {$xt - 0.25}] $yb [expr {$xt + 0.25}] [expr {$yb + $ht}]
    titlo::rect li [expr {$xt - 0.085}] [expr {$yb + 0.04}] [expr {$xt + 0.085}] [expr {$yb + $ht - 0.04}]
    titlo::rect psc [expr {$xt - 0.085}] [expr {$yb + 0.12}] [expr {$xt + 0.085}] [expr {$yb + $ht - 0.12}]
    titlo::rect mcon [expr {$xt - 0.085}] [expr {$yb + 0.12}] [expr {$xt + 0.085}] [expr {$yb + $ht - 0.12}]
    titlo::rect m1 [expr {$xt - 0.13}] [expr {$yb + 0.06}] [expr {$xt + 0.13}] [expr {$yb + $ht - 0.06}]
    titlo::tterm $xt [expr {$yb + 0.2}] vss $up
}

# One row from y0 up: the band below (nets in `lower`, the first nearest the devices), the items left
# to right from x0, the band above (`upper`, the first nearest the devices). Items:
#   {m KIND INST W L NF GATE SOURCE DRAIN}   W a finger; contacts alternate source, drain, source...
#   {tap}                                    a well tap (n+ on vdd in a pfet row, p+ on vss otherwise)
#   {r INST L NX par A B}                    NX bars, every lower head on A, every upper head on B
#   {r INST L NX ser A B}                    NX bars in series from A (a lower head) to B
# Returns the row's top.
proc titlo::trow {y0 x0 items lower upper {pw 0}} {
    set lo [dict create]
    set n [llength $lower]
    for {set i 0} {$i < $n} {incr i} {
        dict set lo [lindex $lower $i] [expr {$y0 + 0.5 + ($n - 1 - $i) * 0.8}]
    }
    set yb [expr {$y0 + 0.5 + $n * 0.8 + 1.2}]
    # heights, for the upper band
    set h 1.0
    foreach it $items {
        switch [lindex $it 0] {
            m { set h [expr {max($h, [lindex $it 3] + 0.5)}] }
            r { set h [expr {max($h, [lindex $it 2] + 4.16)}] }
        }
    }
    set up [dict create]
    set i 0
    foreach net $upper {
        dict set up $net [expr {$yb + $h + 1.0 + $i * 0.8}]
        incr i
    }
    set ytop [expr {$yb + $h + 1.0 + [llength $upper] * 0.8}]
    set x $x0
    set xlt $x0
    set wmax 0
    foreach it $items {
        switch [lindex $it 0] {
            m {
                lassign $it - kind inst w l nf g s d
                set pf [string match pfet* $kind]
                set wmax [expr {max($wmax, $w)}]
                # a well tap wherever the device would end more than 13 um from the last one
                # (latch-up: every diffusion within 15 um of a tap, LU.2 and LU.3)
                set p [expr {$l < 0.26 ? ($nf == 1 ? 0.44 : 0.55) : $l + 0.29}]
                if {$x + $nf * $p + 0.65 - $xlt > 13.0} {
                    titlo::ttap $x $yb [expr {max(1.0, $wmax)}] $pw $up
                    set xlt [expr {$x + 0.65}]
                    set x [expr {$x + 1.3}]
                }
                lassign [titlo::tmos $kind $inst $x $yb $w $l $nf] xc p xr
                for {set k 0} {$k <= $nf} {incr k} {
                    titlo::tterm [expr {$xc + $k * $p}] [expr {$yb + 0.1}] [expr {$k % 2 ? $d : $s}] $up
                }
                # gate heads joined on m1 under the diffusion, one stub down to the gate's track
                set yg [expr {$yb - ($pf ? 0.435 : 0.39)}]
                titlo::rect m1 [expr {$xc + 0.5 * $p - 0.145}] $yg [expr {$xc + ($nf - 0.5) * $p + 0.145}] [expr {$yg + 0.23}]
                titlo::tterm [expr {$xc + (int($nf / 2) + 0.5) * $p}] [expr {$yg + 0.1}] $g $lo
                set x [expr {$xr + ($pf ? 0.3 : 0.5)}]
            }
            tap {
                titlo::ttap $x $yb [expr {max(1.0, $wmax)}] $pw $up
                set xlt [expr {$x + 0.65}]
                set x [expr {$x + 1.3}]
            }
            r {
                lassign $it - inst l nx mode a b
                box values [format %.3fum $x] [format %.3fum $yb] [format %.3fum $x] [format %.3fum $yb]
                magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $inst w 0.35 l $l nx $nx snake 0 guard 0
                set ylo [expr {$yb + 1.08}]
                set yhi [expr {$yb + $l + 3.08}]
                for {set k 0} {$k < $nx} {incr k} {
                    set xk [expr {$x + 0.175 + $k * 0.83}]
                    if {$mode eq "par"} {
                        titlo::tterm $xk $ylo $a $lo
                        titlo::tterm $xk $yhi $b $up
                        continue
                    }
                    if {$k == 0} { titlo::tterm $xk $ylo $a $lo }
                    if {$k < $nx - 1} {
                        set ys [expr {$k % 2 ? $ylo : $yhi}]
                        titlo::rect m1 [expr {$xk - 0.125}] [expr {$ys - 0.3}] [expr {$xk + 0.955}] [expr {$ys + 0.3}]
                    } elseif {$nx % 2} {
                        titlo::tterm $xk $yhi $b $up
                    } else {
                        titlo::tterm $xk $ylo $b $lo
                    }
                }
                set x [expr {$x + 0.35 + ($nx - 1) * 0.83 + 1.5}]
            }
        }
    }
    if {$pw} {
        titlo::rect nwell [expr {$x0 - 0.3}] [expr {$yb - 0.6}] [expr {$x + 0.3}] [expr {$yb + $wmax + 0.4}]
    }
    return $ytop
}

# One MIM from the kit's generator, bounding box's lower left at (x, y): capm 0.2 um in from it, the
# bottom plate brought up to an m4 strip at its right edge (vss). A stub (m4) from its top plate
# down to its line at yl in the channel below; the line runs to the net's spine.
proc titlo::tmim {inst net x y w l yl} {
    variable tm
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l
    if {$yl ne ""} {
        titlo::rect m4 [expr {$x + 0.8}] [expr {$yl - 0.25}] [expr {$x + 1.3}] [expr {$y + 1.5}]
        lappend tm [list $net $yl [expr {$x + 1.3}]]
    }
    return [expr {$x + $w + 1.86}]
}

proc titlo::tail {} {
    variable tk
    variable tm
    set tk {}
    set tm {}
    cellname create titlo_tail
    load titlo_tail
    tech unlock *
    snap internal

    # Port order (the schematic's). The rows and the MIMs start at x = 0; the spines stand left of it.
    set ports {s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd vss}
    set x0 0.0

    set y 0.0
    # Resistors, one row. Long ones: bars of at most 60 um, in series (m1 straps) where longer. RR
    # 60 um (I_ref, one bar, so that its contacts are the schematic's), RZ 100 (2 bars), RV 4.6, RVX
    # 13.4, RB 5 (one bar each), RD 600 (15: the precharge delay), RD2 50 (2), the tap filters RF 160
    # (4 each). Then the ladder's strings side by side: the replica RP, the tap ladder RT and the
    # nine-copy precharge string RQ (nine bars a resistor), each from vss up: vb_i = lr3 x
    # R(1..i)/R(1..3).
    set b4 [titlo::tbar 160 4]
    set rs [list \
        [list r rr 60 1 par x vss] \
        [list r rz [titlo::tbar 100 2] 2 ser rzb vss] \
        [list r rd [titlo::tbar 600 15] 15 ser en ld] \
        [list r rd2 [titlo::tbar 50 2] 2 ser ld2 preb] \
        [list r rf1 $b4 4 ser la1 vb1] [list r rf2 $b4 4 ser la2 vb2] \
        [list r rf3 $b4 4 ser la3 vb3] [list r rf4 $b4 4 ser la4 vb4] \
        [list r rv 4.6 1 par vss rv] [list r rvx 13.4 1 par vss vx] [list r rb 5 1 par vss lsb]]
    foreach {s nets} {p {vss lr1 lr2 lr3 lr4} t {vss la1 la2 la3 la4} q {vss lf1 lf2 lf3 lf4}} {
        foreach i {1 2 3 4} l {1.05 3.36 2.25 3.06} {
            lappend rs [list r r${s}$i $l [expr {$s eq "q" ? 9 : 1}] par [lindex $nets [expr {$i - 1}]] [lindex $nets $i]]
        }
    }
    set y [titlo::trow $y $x0 $rs \
        {x vss rzb en ld2 preb la1 vb1 la2 vb2 la3 vb3 la4 vb4 lr1 lr2 lr3 lf1 lf2 lf3} \
        {ld vss rv vx lsb lr1 lr2 lr3 lr4 la1 la2 la3 la4 lf1 lf2 lf3 lf4}]
    # lvt nfets: vbuf's diode MVB, the loop's MLB, the filter shorts MBN and the precharge joins MQN.
    set it [list {tap} {m nfet_01v8_lvt mvb 5 0.15 1 vbuf vx vbuf} {m nfet_01v8_lvt mlb 4 0.5 1 ly lsb lp}]
    foreach i {1 2 3 4} {
        lappend it [list m nfet_01v8_lvt mbn$i 5 0.15 4 pre vb$i la$i] [list m nfet_01v8_lvt mqn$i 5 0.15 2 pf la$i lf$i]
    }
    lappend it {tap}
    set y [titlo::trow [expr {$y + 0.4}] $x0 $it {vbuf ly pre pf} \
        {vss vbuf vx lsb lp la1 la2 la3 la4 vb1 vb2 vb3 vb4 lf1 lf2 lf3 lf4}]
    # lvt pfets: the filter shorts MBP and the precharge joins MQP, beside their nfets' order.
    set it [list {tap}]
    foreach i {1 2 3 4} {
        lappend it [list m pfet_01v8_lvt mbp$i 5 0.35 8 preb vb$i la$i] [list m pfet_01v8_lvt mqp$i 5 0.35 4 pfb la$i lf$i]
    }
    lappend it {tap}
    set y [titlo::trow [expr {$y + 1.0}] $x0 $it {preb pfb} \
        {vdd la1 la2 la3 la4 vb1 vb2 vb3 vb4 lf1 lf2 lf3 lf4} 1]
    # Ladder mirror (L 1, W 10 a finger, gate lp): MLR and MLT alternate about MLD and MLY, one
    # dummy at each end; then MLF, nine MLT units (36 fingers, gate lpf), in four devices of 9 between taps.
    set it [list {tap} {m pfet_01v8 mldl 10 1 1 vdd vdd vdd}]
    foreach n {r t r t} { lappend it [list m pfet_01v8 ml${n}a[llength $it] 10 1 1 lp vdd [expr {$n eq "r" ? "lr4" : "la4"}]] }
    lappend it {m pfet_01v8 mld 10 1 1 lp vdd lp} {m pfet_01v8 mly 5 1 1 lp vdd ly}
    foreach n {t r t r} { lappend it [list m pfet_01v8 ml${n}b[llength $it] 10 1 1 lp vdd [expr {$n eq "r" ? "lr4" : "la4"}]] }
    lappend it {m pfet_01v8 mldr 10 1 1 vdd vdd vdd} {tap}
    foreach k {0 1 2 3} { lappend it [list m pfet_01v8 mlf$k 10 1 9 lpf vdd lf4] }
    lappend it {tap}
    set y [titlo::trow [expr {$y + 1.0}] $x0 $it {lp lpf vdd} {vdd lp lr4 la4 ly lf4} 1]
    # MP2's copies (W 8 a finger, L 0.5, gate zg): MPB 4, MPV 3, MPT 2, MP1 and MP2 1 each, centred
    # on MP2; MPN (W 6) beside them; a dummy at each end.
    set it [list {tap} {m pfet_01v8 mpdl 8 0.5 1 vdd vdd vdd}]
    foreach n {vbuf vgb ng vbuf y z vgb vbuf ng vgb vbuf} {
        lappend it [list m pfet_01v8 mp[llength $it] 8 0.5 1 zg vdd $n]
    }
    lappend it {m pfet_01v8 mpn 6 0.5 1 zg vdd nb} {m pfet_01v8 mpdr 8 0.5 1 vdd vdd vdd} {tap}
    set y [titlo::trow [expr {$y + 1.0}] $x0 $it {zg vdd} {vdd z y ng vgb vbuf nb} 1]
    # Small pfets: the inverters' pfets, enable, start-up, the precharge timing chain.
    set it [list {tap} \
        {m pfet_01v8 miep 1 0.15 1 en vdd enb} {m pfet_01v8 mi0p 1 0.15 1 t0 vdd tb0} \
        {m pfet_01v8 mi1p 1 0.15 1 t1 vdd tb1} {m pfet_01v8 mi2p 1 0.15 1 t2 vdd tb2} \
        {m pfet_01v8 mpe 1 0.15 1 en vdd zg} {m pfet_01v8 mlpe 1 0.15 1 en vdd lp} \
        {m pfet_01v8 mfp 1 0.15 1 pfb lpf lp} {m pfet_01v8 mfu 0.42 1 1 pf vdd lpf} \
        {m pfet_01v8 muw 0.42 2 1 vss vdd lw} {m pfet_01v8 mu5p 0.42 2 1 lr3 vdd lrl} \
        {m pfet_01v8 md1p 0.42 1 1 ld vdd da} {m pfet_01v8 md2p 1 0.15 1 da vdd db} \
        {m pfet_01v8 md5p 4 0.15 1 db vdd pre} {m pfet_01v8 md6p 4 0.15 1 pre vdd preb} \
        {m pfet_01v8 md3p 0.42 1 1 ld2 vdd e1} {m pfet_01v8 md7p 1 0.15 1 e1 vdd e2} \
        {m pfet_01v8 md8p 4 0.15 1 e2 vdd pf} {m pfet_01v8 md4p 4 0.15 1 pf vdd pfb} {tap} \
        {m pfet_01v8 msw 0.42 20 1 vss vdd w} {tap}]
    set y [titlo::trow [expr {$y + 1.0}] $x0 $it {en t0 t1 t2 pfb pf vss lr3 ld da db pre ld2 e1 e2} \
        {vdd enb tb0 tb1 tb2 zg lp lpf lw lrl da db pre preb e1 e2 pf pfb w} 1]
    # Small nfets: inverters, the reference core MR1 MR2, MZ and its switch, start-up, bit switches,
    # the vgb and nb diodes, the ladder loop's sense and start-up, the precharge chain.
    set it [list {tap} \
        {m nfet_01v8 mien 0.5 0.15 1 en vss enb} {m nfet_01v8 mi0n 0.5 0.15 1 t0 vss tb0} \
        {m nfet_01v8 mi1n 0.5 0.15 1 t1 vss tb1} {m nfet_01v8 mi2n 0.5 0.15 1 t2 vss tb2} \
        {m nfet_01v8 mr1 4 1 1 x vss y} {m nfet_01v8 mr2 4 1 1 y x z} {tap} \
        {m nfet_01v8 mz 2 0.5 1 z zg vdd} {m nfet_01v8 mrz 1 0.15 1 en rzb zg} \
        {m nfet_01v8 mne 0.42 0.15 1 enb vss y} {m nfet_01v8 mnz 0.42 0.15 1 enb vss z} \
        {m nfet_01v8 msd 4 0.5 1 x vss w} {m nfet_01v8 msn 0.5 0.15 1 enb vss w} \
        {m nfet_01v8 ms1 0.42 4 1 w vss zg} {m nfet_01v8 mng 1 0.15 1 enb vss ng} {tap} \
        {m nfet_01v8 mx0 2 0.15 1 t0 g0 ng} {m nfet_01v8 mq0 1 0.15 1 tb0 vss g0} \
        {m nfet_01v8 mx1 2 0.15 1 t1 g1 ng} {m nfet_01v8 mq1 1 0.15 1 tb1 vss g1} \
        {m nfet_01v8 mx2 2 0.15 1 t2 g2 ng} {m nfet_01v8 mq2 1 0.15 1 tb2 vss g2} \
        {m nfet_01v8 mhr 3 0.15 1 vgb rv vgb} {m nfet_01v8 mnb 1 0.5 1 nb vss nb} {tap} \
        {m nfet_01v8 mla 0.95 1 1 lr3 vss ly} {m nfet_01v8 mlne 0.42 0.15 1 enb vss ly} \
        {m nfet_01v8 mud 2 0.5 1 lr3 vss lw} {m nfet_01v8 mun 0.5 0.15 1 enb vss lw} \
        {m nfet_01v8 mu1 1 0.5 1 lw ly vdd} {m nfet_01v8 mu2 0.42 2 1 pf lum lp} \
        {m nfet_01v8 mu4 1 0.15 1 lrl lun lum} {m nfet_01v8 mu3 1 0.15 1 en vss lun} \
        {m nfet_01v8 mu5n 1 0.5 1 lr3 vss lrl} {m nfet_01v8 mfn 1 0.15 1 pf lpf lp} {tap} \
        {m nfet_01v8 md1n 0.42 1 1 ld vss da} {m nfet_01v8 md2n 0.5 0.15 1 da vss db} \
        {m nfet_01v8 md5n 2 0.15 1 db vss pre} {m nfet_01v8 md6n 2 0.15 1 pre vss preb} \
        {m nfet_01v8 md3n 0.42 1 1 ld2 vss e1} {m nfet_01v8 md7n 0.5 0.15 1 e1 vss e2} \
        {m nfet_01v8 md8n 2 0.15 1 e2 vss pf} {m nfet_01v8 md4n 2 0.15 1 pf vss pfb} {tap}]
    set y [titlo::trow [expr {$y + 0.4}] $x0 $it \
        {en t0 t1 t2 enb w tb0 tb1 tb2 vgb x y z nb lr3 lw pf lrl ld da db pre ld2 e1 e2} \
        {vss enb tb0 tb1 tb2 x y z zg vdd rzb w ng g0 g1 g2 vgb rv nb ly lw lum lp lun lrl lpf da db pre preb e1 e2 pf pfb}]
    set yrows $y

    # MIMs over the rows, in rows from the bottom, each with its channel below it (lines ordered so
    # that no stub crosses another MIM's line: the leftmost MIM's line is the top one; neighbouring
    # lines run side by side, so z and y, the reference's, lie beside the ladder's quiet lr3 and lr4,
    # not beside the logic's pfb and enb, which put 6.0 and 11.3 fF on them). The tap
    # filters' CF (about 9.9 pF each: six 28.47 um units, the generator's largest is 30 um) stand in
    # four columns at the top, the units of a column joined by m4 bridges on their left side.
    set mrows {
        {{cpr pre 10} {cprb preb 10} {cpf pf 10} {cpfb pfb 10} {cenb enb 5} {clrl lrl 5} {clr4 lr4 7}
         {cz z 8} {clr3 lr3 7} {cy y 5}}
        {{cd ld 22} {cd2 ld2 22} {cnb nb 15} {cg0 g0 10} {cg1 g1 10} {cg2 g2 10}}
        {{cng ng 30} {cvg vgb 30} {cly ly 30} {cvb vbuf 20}}
    }
    set ym 0.5
    set xmax $x0
    foreach row $mrows {
        set nl [llength $row]
        set yr [expr {$ym + 0.8 * $nl + 0.6}]
        set x $x0
        set i 0
        set hmax 0
        foreach m $row {
            lassign $m inst net w
            set x [titlo::tmim $inst $net $x $yr $w $w [expr {$yr - 0.7 - 0.8 * $i}]]
            set x [expr {$x + 2.0}]
            set hmax [expr {max($hmax, $w + 0.4)}]
            incr i
        }
        set xmax [expr {max($xmax, $x)}]
        set ym [expr {$yr + $hmax + 0.5}]
    }
    set cw 28.47
    set yr [expr {$ym + 0.8 * 4 + 0.6}]
    set x $x0
    foreach i {1 2 3 4} {
        for {set k 0} {$k < 6} {incr k} {
            set yk [expr {$yr + $k * ($cw + 2.4)}]
            titlo::tmim cf${i}_$k vb$i $x $yk $cw $cw [expr {$k == 0 ? $yr - 0.7 - 0.8 * ($i - 1) : ""}]
            if {$k > 0} {
                titlo::rect m4 [expr {$x + 0.8}] [expr {$yk - 3.0}] [expr {$x + 1.3}] [expr {$yk + 1.5}]
            }
        }
        set x [expr {$x + $cw + 1.86 + 2.0}]
    }
    set xmax [expr {max($xmax, $x)}]
    set ymim [expr {$yr + 6 * ($cw + 2.4)}]

    # The tail DAC above the MIMs: 34 units of two 4 um fingers (L 0.5) and MTD (W 3.5) at the
    # centre; a half, from the centre out: T0 B T2 B T1 B T2 B B T2 B T1 B T2 B B B (T0, T1, T2 and
    # MTB's 10 units: 1, 2, 4 and 10 a side), mirrored, so every bit's centroid is MTD's. A dummy
    # unit (all on vss) at each end. Its drain track s (2 um) is the top of the cell, its source track
    # 1.6 um.
    set half {0 b 2 b 1 b 2 b b 2 b 1 b 2 b b b}
    set gn [dict create b ng 0 g0 1 g1 2 g2]
    set it [list {tap} {m nfet_01v8 mtdl 4 0.5 2 vss vss vss}]
    foreach u [lreverse $half] { lappend it [list m nfet_01v8 mt[llength $it] 4 0.5 2 [dict get $gn $u] vss s] }
    lappend it {m nfet_01v8 mtd 3.5 0.5 1 ng vss ng}
    foreach u $half { lappend it [list m nfet_01v8 mt[llength $it] 4 0.5 2 [dict get $gn $u] vss s] }
    lappend it {m nfet_01v8 mtdr 4 0.5 2 vss vss vss} {tap}
    set ydac [expr {max($ymim, $yrows) + 1.0}]
    set ytop [titlo::trow $ydac $x0 $it {g0 g1 g2 vss ng} {vss - - ng - - s}]
    set ydac [expr {$ydac + 6.0}]

    # Spines (m3), one a net, in columns left of the rows: vss (2 um, the tail current returns on
    # it) next to the rows, the MIM plane reaching over it; vdd (1 um) next; the others 0.4 um at
    # 0.8 um, a column shared by nets whose spans lie 1 um or more apart (each net taken from the
    # bottom, into the column nearest the rows that is free). A port's spine runs up to the top edge.
    set span [dict create]
    foreach t $tk {
        lassign $t net yt
        if {$net eq "s"} { set ytop [expr {$yt + 1.0}]; continue }
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $yt)}] [expr {max($b, $yt)}]]
        } else {
            dict set span $net [list $yt $yt]
        }
    }
    foreach t $tm {
        lassign $t net yl
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $yl)}] [expr {max($b, $yl)}]]
    }
    # The reference's and the tail mirror's nodes (quiet) each have a column of their own, 1.6 um
    # apart, beside vdd: packed among the logic lines, pfb and lp put 6.6 and 13.3 fF on z, t2 3.1 fF
    # on x, and pf's fall after the precharge dipped the tail current 3% for 20 ns (block bench, tt).
    set quiet {zg z y x w rzb ng}
    set sx [dict create vss {-3.0 2.0} vdd {-4.9 1.0}]
    set i 0
    foreach net $quiet {
        dict set sx $net [list [expr {-6.5 - 1.6 * $i}] 0.4]
        incr i
    }
    set xp [expr {-6.5 - 1.6 * $i - 0.8}]
    set cols {}
    set nets [lsort -real -index 1 [lmap n [dict keys $span] { list $n [lindex [dict get $span $n] 0] }]]
    foreach e $nets {
        set net [lindex $e 0]
        if {$net in {vss vdd} || $net in $quiet} { continue }
        lassign [dict get $span $net] a b
        if {$net in $ports} { set b $ytop }
        set c 0
        while {$c < [llength $cols] && [lindex $cols $c] > $a - 1.6} { incr c }
        if {$c == [llength $cols]} { lappend cols $b } else { lset cols $c $b }
        dict set sx $net [list [expr {$xp - 0.8 * $c}] 0.4]
    }
    # the MIMs' bottom plates: one m3 plane at vss, from the vss spine's left edge
    titlo::rect m3 -4.0 0.0 $xmax $ymim

    # Tracks (m2) out to their spines, via2 and via3 where a net meets its own spine.
    set ext [dict create]
    foreach t $tk {
        lassign $t net yt xt
        set key "$net $yt"
        if {[dict exists $ext $key]} {
            lassign [dict get $ext $key] a b
            dict set ext $key [list [expr {min($a, $xt)}] [expr {max($b, $xt)}]]
        } else {
            dict set ext $key [list $xt $xt]
        }
    }
    dict for {key v} $ext {
        lassign $key net yt
        lassign $v a b
        # the DAC's drain and source tracks carry the tail current (up to 2.4 mA at code 7, ff_hot)
        set hw [expr {$net eq "s" ? 1.0 : ($net eq "vss" && $yt > $ydac ? 0.8 : 0.2)}]
        if {$net ne "s"} {
            set xsp [lindex [dict get $sx $net] 0]
            set a [expr {min($a, $xsp)}]
            titlo::rect via2 [expr {$xsp - 0.14}] [expr {$yt - 0.14}] [expr {$xsp + 0.14}] [expr {$yt + 0.14}]
        }
        titlo::rect m2 [expr {$a - 0.25}] [expr {$yt - $hw}] [expr {$b + 0.25}] [expr {$yt + $hw}]
    }
    foreach t $tm {
        lassign $t net yl xe
        set xsp [lindex [dict get $sx $net] 0]
        titlo::rect m4 [expr {$xsp - 0.25}] [expr {$yl - 0.25}] $xe [expr {$yl + 0.25}]
        titlo::rect via3 [expr {$xsp - 0.16}] [expr {$yl - 0.16}] [expr {$xsp + 0.16}] [expr {$yl + 0.16}]
    }
    dict for {net v} $span {
        lassign $v a b
        lassign [dict get $sx $net] xsp w
        set y1 [expr {$net in $ports ? $ytop : $b + 0.3}]
        titlo::rect m3 [expr {$xsp - $w / 2.0}] [expr {$a - 0.3}] [expr {$xsp + $w / 2.0}] $y1
    }

    # Ports on metal at the top edge, in the schematic's order.
    set i 1
    foreach net $ports {
        if {$net eq "s"} {
            titlo::pin s $i m2 [expr {$x0 + 40.0}] [expr {$ytop - 2.0}] [expr {$x0 + 44.0}] $ytop
        } else {
            lassign [dict get $sx $net] xsp w
            titlo::pin $net $i m3 [expr {$xsp - $w / 2.0}] [expr {$ytop - 1.0}] [expr {$xsp + $w / 2.0}] $ytop
        }
        incr i
    }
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

foreach cell {pair bank var tail} {
    titlo::$cell
    titlo::write titlo_$cell
}
titlo::core
titlo::write titlo_core
quit -noprompt

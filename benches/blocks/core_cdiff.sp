titlo_core: the tank's differential capacitance at band 8, 0.9 V tuning
* The core alone (extracted in signoff/titlo_core.toml): tank_p and tank_n in antiphase, 0.5 V AC
* each on the centre tap's 1.2 V (the whole circuit's ct reads 1.18 V at tt), ct at 1.2 V; the
* gates g_p and g_n on the tail's vgb (the secondary's DC path), which 10 pF holds at AC ground as
* the secondary's centre tap does; enabled, band 8 (b3 only), bias code 4 (t2 only), vtune 0.9 V.
* Small-signal at 2.44 GHz: C = Im(i_d) / (w v_d) with i_d the differential current (the mean of
* the current into tank_p and out of tank_n) and v_d = 1 V; Q = Im(i_d) / Re(i_d).
* The band plan (architecture, section 4): 4 nH needs 1.06 pF differential at 2.442 GHz, of which
* the buffer's and detector's coupling capacitors and the transformer's own take the rest.
vdd vdd 0 {vdd}
vtkp tank_p 0 dc 1.2 ac 0.5
vtkn tank_n 0 dc 1.2 ac 0.5 180
vct ct 0 dc 1.2
vtu vtune 0 dc 0.9
ven en 0 dc {vdd}
vb3 b3 0 dc {vdd}
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
vt2 t2 0 dc {vdd}
vt1 t1 0 dc 0
vt0 t0 0 dc 0
vgp g_p vgb dc 0
vgn g_n vgb dc 0
cgb vgb 0 10p
xdut vdd 0 vtune en b3 b2 b1 b0 t2 t1 t0 tank_p tank_n ct g_p g_n vgb s vbuf nb titlo_core
.control
op
ac lin 1 2.44e9 2.44e9
let id = (-i(vtkp) + i(vtkn)) / 2
let cd = imag(id) / (2 * pi * 2.44e9) * 1e15
let qd = imag(id) / real(id)
let cdr = real(cd)
let qdr = real(qd)
echo "core_cdiff_ff = $&cdr"
echo "core_q = $&qdr"
.endc
.end

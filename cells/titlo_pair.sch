v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {titlo_pair: cross-coupled nfet_01v8 pair. Each gate hangs on the secondary winding (g_n is in phase
with d_n), biased through the secondary's centre tap (vgb): no bias resistor in the gate path.} -100 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -160 0 0 {name=p1 lab=d_p}
C {devices/iopin.sym} -100 -140 0 0 {name=p2 lab=d_n}
C {devices/iopin.sym} -100 -120 0 0 {name=p3 lab=g_p}
C {devices/iopin.sym} -100 -100 0 0 {name=p4 lab=g_n}
C {devices/iopin.sym} -100 -80 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -100 -60 0 0 {name=p6 lab=vss}
T {M1, M2: W = 100 um (20 x 5 um), L = 0.15 um: minimum L for gm per unit of capacitance. Each carries
0.58 / 0.68 / 0.87 mA at ss_cold / tt / ff_hot at bias code 4 (biasup bench, CI run); a W = 40 um probe
gave only 6.4 mS at ss_cold for 1.1 mA (scratch run), so the width is 2.5 times that for start-up
margin at code 0 and cold: start-up takes 77 to 192 ns (startup bench, code 0, CI run). The gate
capacitance sits on the secondary, so the tank sees it through the transformer, not on the drains.} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 W=100 L=0.15 nf=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=d_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=g_n}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=100 L=0.15 nf=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=d_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=g_p}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {MD1, MD2: end dummies of the interdigitated array (one 5 um finger each), every terminal on vss.} 500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MD1 W=5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MD2 W=5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {titlo_feed: the primary centre tap ct, one Vgs of an nfet_01v8_lvt follower below vdd.
The drop is a Vgs, so it does not move with the resistor corner: about 0.57 V at ff_hot (stress line
ct + 1.1 A <= 1.96 V needs >= 0.35 V) and 0.71 V at ss_cold (headroom line needs <= 0.76 V); it
grows at slow and cold, where the plan allows more drop, and shrinks at fast and hot.} -100 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -140 0 0 {name=p2 lab=ct}
C {devices/iopin.sym} -100 -120 0 0 {name=p3 lab=vss}
T {MF: W = 400 um (80 x 5 um), L = 0.15 um, gate and drain at vdd, p-well on its source ct (drawn in
a deep n-well), so no body effect. Wide for a small overdrive: measured drop vdd - ct 0.554 / 0.611 /
0.685 V at ff_hot / tt / ss_cold with the core running at code 4 (top bench, CI run), inside the
0.35 to 0.76 V the two lines of the DC plan allow (W 240 gave 0.60 to 0.74 V at 2.2 mA, scratch run).} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MF W=400 L=0.15 nf=80 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=ct}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=ct}
T {CCT: 30 x 30 um cap_mim_m3_1, about 1.9 pF: common-mode (second-harmonic) ground at the centre
tap, and a reservoir while the tail ramps after enable.} 300 80 0 0 0.2 0.2 {}
T {RBL: res_high_po 0.35 x 120 um (about 130 kohm), a bleed of about 10 uA from ct to vss. The
follower only sources current; while enable ramps the bias nodes, the coupling caps of the buffer and
detector and the pair's Cgd push charge onto ct, and without a sink ct rose 0.1 V above vdd (DR-7).
The bleed keeps MF conducting, so ct stays one small Vgs below vdd until the tail current flows.} 600 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=RBL L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 lab=ct}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CCT W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=ct}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=vss}

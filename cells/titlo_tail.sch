v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {titlo_tail: self-biased Vgs/R reference with start-up, 3-bit tail DAC, vgb replica, bias outputs.
I_ref = Vgs(MR1)/R_RR, about 11 / 13.5 / 17 uA at ss_cold / tt / ff_hot (scratch run of the reference).
pfet_01v8 |Vtp| is 1.1 to 1.3 V at L >= 0.5, so a plain pfet diode over MR2 and x does not fit 1.62 V:
MZ shifts the mirror gate zg one Vgs below MR2's drain z (a level-shifted diode).
Every pfet current source below is a copy of MP2 (W = 8, L = 0.5 per unit, gate zg).} -100 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=s}
C {devices/iopin.sym} -100 -280 0 0 {name=p2 lab=vgb}
C {devices/iopin.sym} -100 -260 0 0 {name=p3 lab=vb1}
C {devices/iopin.sym} -100 -240 0 0 {name=p4 lab=vb2}
C {devices/iopin.sym} -100 -220 0 0 {name=p5 lab=vb3}
C {devices/iopin.sym} -100 -200 0 0 {name=p6 lab=vb4}
C {devices/iopin.sym} -100 -180 0 0 {name=p7 lab=vbuf}
C {devices/iopin.sym} -100 -160 0 0 {name=p8 lab=nb}
C {devices/iopin.sym} -100 -140 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -100 -120 0 0 {name=p10 lab=t2}
C {devices/iopin.sym} -100 -100 0 0 {name=p11 lab=t1}
C {devices/iopin.sym} -100 -80 0 0 {name=p12 lab=t0}
C {devices/iopin.sym} -100 -60 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -100 -40 0 0 {name=p14 lab=vss}
T {Inverters for en and the code bits: minimum devices, pfet twice the nfet.} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIEP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MIEN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 80 150 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 120 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MI0P W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=t0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=tb0}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MI0N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=tb0}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=t0}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MI1P W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=t1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=tb1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MI1N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l21 lab=tb1}
C {devices/lab_pin.sym} 480 150 0 0 {name=l22 lab=t1}
C {devices/lab_pin.sym} 520 180 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MI2P W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=t2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 lab=tb2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MI2N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l29 lab=tb2}
C {devices/lab_pin.sym} 680 150 0 0 {name=l30 lab=t2}
C {devices/lab_pin.sym} 720 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 150 0 1 {name=l32 lab=vss}
T {CENB: 5 x 5 um MIM (about 50 fF) on enb. The inverter's gate-drain capacitance kicked enb
above vdd when en rose (2.02 V from enb to vss at 1.98 V, ss_cold, biastrim stress run); the load
cuts the kick about fourfold and costs well under a nanosecond of edge.} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=CENB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l209 lab=enb}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l210 lab=vss}
T {Reference core. MR1 (W 4, L 1: long for output resistance) senses its own Vgs across RR; MR2
(W 4, L 1) follows y and feeds RR. RR: res_high_po 0.35 x 60 um, about 65 kohm, so I_ref is about
13 uA at Vgs 0.7 V (the poly corner moves R, and Vgs falls as R's current rises, so the current moves less).} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MR1 W=4 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 80 300 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 120 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MR2 W=4 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=z}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 320 330 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=RR L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 500 330 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l43 lab=vss}
T {Level-shifted diode. MP2 (unit pfet W 8, L 0.5: L for mirror accuracy, 3% over the Vds range
used) carries the RR current; MZ (W 2, L 0.5) holds zg one Vgs below z, so MR2 keeps about 0.3 V of
Vds at ss_cold. RZ (0.35 x 100 um, about 110 kohm) is MZ's load: 4 to 9 uA; MRZ opens it when disabled.
MRZ sits above RZ, so their middle rests at vss while disabled: below RZ it rested at vdd and the
enable edge lifted it 2.05 V above vss at 1.98 V (biastrim stress runs).} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MP2 W=8 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l45 lab=zg}
C {devices/lab_pin.sym} 720 330 0 1 {name=l46 lab=z}
C {devices/lab_pin.sym} 720 300 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MZ W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l49 lab=z}
C {devices/lab_pin.sym} 920 330 0 1 {name=l50 lab=zg}
C {devices/lab_pin.sym} 920 300 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 300 0 0 {name=RZ L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l52 lab=rzb}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MRZ W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l55 lab=zg}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l57 lab=rzb}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MP1 W=8 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l60 lab=zg}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l61 lab=y}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l62 lab=vdd}
T {Enable: MPE lifts zg to vdd (every pfet source off), MNE holds y low. Start-up: while x is low,
MSD is off and the weak MSW (W 0.42, L 20, under 1 uA) lifts w, so MS1 (W 0.42, L 4) pulls zg down
and current flows; once x is up, MSD (W 4, L 0.5) holds w near vss and MS1 is off. MSW's gate sits
on vss for good: driven from enb, its 8 um2 of gate coupled the enable step into w and took w 0.58 V
below vss at 1.98 V (2.56 V across MSW, biastrim stress run). MSN holds w low while disabled.} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPE W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 120 630 0 1 {name=l65 lab=zg}
C {devices/lab_pin.sym} 120 600 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNE W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l67 lab=y}
C {devices/lab_pin.sym} 280 600 0 0 {name=l68 lab=enb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l70 lab=vss}
T {CY: 5 x 5 um MIM (about 50 fF) on y, MR1's drain. y is a light node (about 10 fF); the enable
edge, through MNE's gate-drain capacitance, took it 80 mV below vss, which put 2.06 V across MP1 at
1.98 V (biastrim stress runs at tt and ss_cold). MNE is minimum width for the same reason.} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=CY W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l201 lab=y}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l202 lab=vss}
T {MNZ (minimum nfet, gate enb) holds z at vss while disabled, and CZ (5 x 5 um MIM, 50 fF) steadies
it: z floated while disabled and the enable edge took it below vss, 2.07 V across MP2 at ff_hot and
1.98 V (biastrim stress run). z must rest low, not high: held at vdd (a first try), MZ drove zg up at
enable, every pfet stayed off and the reference did not start at ss_cold (top bench, CI run).} 0 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNZ W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l203 lab=z}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l204 lab=enb}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=CZ W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l207 lab=z}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MSW W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 520 630 0 1 {name=l73 lab=w}
C {devices/lab_pin.sym} 520 600 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MSD W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l75 lab=w}
C {devices/lab_pin.sym} 680 600 0 0 {name=l76 lab=x}
C {devices/lab_pin.sym} 720 630 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MSN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l79 lab=w}
C {devices/lab_pin.sym} 880 600 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 920 630 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MS1 W=0.42 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l83 lab=zg}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l84 lab=w}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l86 lab=vss}
T {Tail reference: MPT (2 pfet units, about 27 uA) into the diode MTD (W 4, L 0.5). CNG (30 x 30 um,
1.9 pF) on ng: about 60 ns for ng to reach its level after enable, so the tail current ramps slower than
ct and the bias nodes settle (DR-7). MNG holds ng at vss while disabled.} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MPT W=16 L=0.5 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 80 900 0 0 {name=l88 lab=zg}
C {devices/lab_pin.sym} 120 930 0 1 {name=l89 lab=ng}
C {devices/lab_pin.sym} 120 900 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MTD W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l91 lab=ng}
C {devices/lab_pin.sym} 280 900 0 0 {name=l92 lab=ng}
C {devices/lab_pin.sym} 320 930 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CNG W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 1 {name=l95 lab=ng}
C {devices/lab_pin.sym} 500 930 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MNG W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l97 lab=ng}
C {devices/lab_pin.sym} 680 900 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 720 930 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 720 900 0 1 {name=l100 lab=vss}
T {Tail DAC: I(code) = I_unit * (10 + code) (DR-3: code 4 at target, steps <= 10%, half-step <= 5%).
Unit: W 16 (4 x 4 um), L 0.5, 4x the diode MTD, about 97 uA at tt (1.17 / 1.36 / 1.75 mA at code 4 at ss_cold / tt / ff_hot, biasup bench, CI
run; 0.59 V peak differential at tt, top bench); 10 units always on (MTB), binary 1, 2, 4
units on t0, t1, t2. Low density (10 uA/um) keeps Vdsat near 0.1 V, under V_tail = 0.2 V.} 0 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MTB W=160 L=0.5 nf=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l101 lab=s}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l102 lab=ng}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MT0 W=16 L=0.5 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l105 lab=s}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l106 lab=g0}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MT1 W=32 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l109 lab=s}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l110 lab=g1}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MT2 W=64 L=0.5 nf=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l113 lab=s}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l114 lab=g2}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l116 lab=vss}
T {Bit switches: MXi (W 2, L 0.15) passes ng to the bit's gates when ti is high (ng is about 0.55 V,
so an nfet passes it); MQi (W 1, L 0.15) holds the gates at vss when ti is low.} 0 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MX0 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l117 lab=ng}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l118 lab=t0}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l119 lab=g0}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MQ0 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l121 lab=g0}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l122 lab=tb0}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MX1 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l125 lab=ng}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l126 lab=t1}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l127 lab=g1}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MQ1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l129 lab=g1}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l130 lab=tb1}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MX2 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l133 lab=ng}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l134 lab=t2}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l135 lab=g2}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1500 0 0 {name=MQ2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l137 lab=g2}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l138 lab=tb2}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l140 lab=vss}
T {vgb replica: three pfet units (about 40 uA, so vgb slews onto CVG in about 50 ns) into MHR, a
diode-connected slice of a pair device (W 3, L 0.15: the pair's 11 to 13 uA/um), standing on RV
(0.35 x 4.6 um, about 5 kohm, 0.2 V) in place of the tail: vgb = Vgs(half pair) + V_tail. RV's noise is shunted by CVG (30 x 30 um, 1.9 pF) on vgb; no
resistor lies between vgb and the gates (the secondary's centre tap is vgb itself).} 0 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MPV W=24 L=0.5 nf=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l142 lab=zg}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l143 lab=vgb}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MHR W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l145 lab=vgb}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l146 lab=vgb}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l147 lab=rv}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1800 0 0 {name=RV L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1770 0 1 {name=l149 lab=rv}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1800 0 0 {name=CVG W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l152 lab=vgb}
C {devices/lab_pin.sym} 700 1830 0 1 {name=l153 lab=vss}
T {nb: a 3/4 pfet unit (W 6, about 10 uA) into MNB, nfet W 1, L 0.5: the mirror reference that the
buffer and detector sinks copy (10 uA per um at L 0.5). CNB (15 x 15 um, 0.45 pF) quiets it.} 0 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2100 0 0 {name=MPN W=6 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l155 lab=zg}
C {devices/lab_pin.sym} 120 2130 0 1 {name=l156 lab=nb}
C {devices/lab_pin.sym} 120 2100 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MNB W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l158 lab=nb}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l159 lab=nb}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2100 0 0 {name=CNB W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2070 0 1 {name=l162 lab=nb}
C {devices/lab_pin.sym} 500 2130 0 1 {name=l163 lab=vss}
T {vbuf: four pfet units (about 54 uA) into MVB, an nfet_01v8_lvt W 5, L 0.15 diode (one finger of
the buffer's follower at the follower's current density), standing on RVX (0.35 x 13.4 um, about
14.6 kohm): vbuf = 0.79 V + Vgs(lvt), about 1.41 / 1.48 / 1.54 V at ff_hot / tt / ss_cold. The
follower and peak detector inputs then clear DR-1's headroom line at 1.62 V, -40 C, and stay under
the 1.62 V stress cap at 1.98 V. RVX's drop is I_ref * R, so the poly corner cancels (R over R_ref).
CVB (20 x 20 um, 0.8 pF) bypasses vbuf; no DC current is drawn from it.} 0 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MPB W=32 L=0.5 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 80 2400 0 0 {name=l165 lab=zg}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l166 lab=vbuf}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2400 0 0 {name=MVB W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l168 lab=vbuf}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l169 lab=vbuf}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l170 lab=vx}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2400 0 0 {name=RVX L=13.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2370 0 1 {name=l190 lab=vx}
C {devices/lab_pin.sym} 500 2430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2400 0 0 {name=CVB W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l171 lab=vbuf}
C {devices/lab_pin.sym} 700 2430 0 1 {name=l172 lab=vss}
T {Varactor gate ladder, referenced to vss (R-1): vb_i = I_L x R_i, with I_L from a self-biased loop, not from vdd.
Replica ladder RP4..RP1 and tap ladder RT4..RT1 are the same four resistors, fed by equal pfets MLR and MLT (same gate lp,
same drain voltage), so la_i = lr_i at every supply. The loop holds lr3 at Vgs of the sense device MLA: lr3 up -> MLA
pulls ly down -> MLB (nfet_01v8_lvt, degenerated by RB) and the diode MLD carry less -> MLR less -> lr3 down. MLA's current
is a copy of the loop's own (MLY, half of MLD), not of the Vgs/R reference, whose current moves about 14% from 1.62 to
1.98 V (scratch DC run). MLA (W 0.95, L 1) runs at about 15 uA/um, near its zero-temperature-coefficient point, so lr3 is
0.95 V and flat over -40 to 85 C (tail_ladder block bench: taps within 18 to 19 mV over temperature, 12 to 13 mV per volt
of supply, at tt, ss_cold and ff_hot process settings).
Tap mapping: vb_i = lr3 x R(RT1..RTi) / R(RT1..RT3); R(L) is about 0.995 kohm per um of L plus 0.96 kohm of contacts
(res_high_po_0p35, tt, 27 C). L = 2.55, 2.05, 2.05, 2.05 um give 0.28, 0.52, 0.76, 1.00 x lr3 / 0.76 = 0.35, 0.65,
0.95, 1.25 V at tt (block bench: 0.349, 0.649, 0.949, 1.248 V at 1.8 V, 27 C). To move a tap, change RT_i and repeat the
change in RP_i and RQ_i (all three strings must stay equal); lr3 stays at Vgs(MLA), so vb3 moves only with the sense device.} 0 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2700 0 0 {name=MLD W=10 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l302 lab=lp}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l303 lab=lp}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=MLR W=40 L=1 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l306 lab=lp}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l307 lab=lr4}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 2700 0 0 {name=MLT W=40 L=1 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l310 lab=lp}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l311 lab=la4}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=MLY W=5 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l314 lab=lp}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l315 lab=ly}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MLA W=0.95 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l317 lab=ly}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l318 lab=lr3}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 2700 0 0 {name=MLB W=4 L=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l321 lab=lp}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l322 lab=ly}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l323 lab=lsb}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2700 0 0 {name=RB L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2670 0 1 {name=l325 lab=lsb}
C {devices/lab_pin.sym} 1300 2730 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2700 0 0 {name=CLY W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l328 lab=ly}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l329 lab=vss}
T {MLD 10/1 (about 30 uA) mirrors 4x into MLR and MLT (40/1, nf 4, about 120 uA: the 100 uA ladder current at the
replica's 1.25 V top), and 0.5x into MLY. L 1 and 3 uA/um keep |Vov| small: MLT stays saturated with the top tap at
1.62 V, -40 C. RB (5 um, about 6 kohm) cuts MLB's transconductance about fourfold, and CLY (22 x 22 um, about 1 pF) on
ly is the loop's dominant pole: without RB the loop rang at -40 C (block bench, scratch runs).} 0 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3200 0 0 {name=RP4 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3170 0 1 {name=l330 lab=lr4}
C {devices/lab_pin.sym} 100 3230 0 1 {name=l331 lab=lr3}
C {devices/lab_pin.sym} 80 3200 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 3200 0 0 {name=RP3 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3170 0 1 {name=l333 lab=lr3}
C {devices/lab_pin.sym} 300 3230 0 1 {name=l334 lab=lr2}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3200 0 0 {name=RP2 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3170 0 1 {name=l336 lab=lr2}
C {devices/lab_pin.sym} 500 3230 0 1 {name=l337 lab=lr1}
C {devices/lab_pin.sym} 480 3200 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 3200 0 0 {name=RP1 L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 3170 0 1 {name=l339 lab=lr1}
C {devices/lab_pin.sym} 700 3230 0 1 {name=l340 lab=vss}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 3200 0 0 {name=RT4 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3170 0 1 {name=l342 lab=la4}
C {devices/lab_pin.sym} 900 3230 0 1 {name=l343 lab=la3}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 3200 0 0 {name=RT3 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 3170 0 1 {name=l345 lab=la3}
C {devices/lab_pin.sym} 1100 3230 0 1 {name=l346 lab=la2}
C {devices/lab_pin.sym} 1080 3200 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 3200 0 0 {name=RT2 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 3170 0 1 {name=l348 lab=la2}
C {devices/lab_pin.sym} 1300 3230 0 1 {name=l349 lab=la1}
C {devices/lab_pin.sym} 1280 3200 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3200 0 0 {name=RT1 L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3170 0 1 {name=l351 lab=la1}
C {devices/lab_pin.sym} 1500 3230 0 1 {name=l352 lab=vss}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l353 lab=vss}
T {Enable and start-up of the ladder loop. MLPE holds lp at vdd and MLNE holds ly at vss while disabled. Start-up as in
the reference: MUW (0.42/2, a few uA, gate on vss for good) lifts lw, the follower MU1 (1/0.5) lifts ly until lr3 is
up, then MUD (2/0.5, gate lr3) holds lw low and MU1 is off. MUN holds lw low while disabled. (A start current into lp
that was never released fought the loop; a follower with a 20 um MUW took 100 ns to start: block bench, scratch runs.)} 0 3660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3600 0 0 {name=MLPE W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3570 0 1 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 80 3600 0 0 {name=l355 lab=en}
C {devices/lab_pin.sym} 120 3630 0 1 {name=l356 lab=lp}
C {devices/lab_pin.sym} 120 3600 0 1 {name=l357 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3600 0 0 {name=MLNE W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3570 0 1 {name=l358 lab=ly}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l359 lab=enb}
C {devices/lab_pin.sym} 320 3630 0 1 {name=l360 lab=vss}
C {devices/lab_pin.sym} 320 3600 0 1 {name=l361 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3600 0 0 {name=MUW W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3570 0 1 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 480 3600 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 520 3630 0 1 {name=l364 lab=lw}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l365 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 3600 0 0 {name=MUD W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 0 1 {name=l366 lab=lw}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l367 lab=lr3}
C {devices/lab_pin.sym} 720 3630 0 1 {name=l368 lab=vss}
C {devices/lab_pin.sym} 720 3600 0 1 {name=l369 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3600 0 0 {name=MUN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l370 lab=lw}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l371 lab=enb}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l372 lab=vss}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l373 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3600 0 0 {name=MU1 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3570 0 1 {name=l374 lab=vdd}
C {devices/lab_pin.sym} 1080 3600 0 0 {name=l375 lab=lw}
C {devices/lab_pin.sym} 1120 3630 0 1 {name=l376 lab=ly}
C {devices/lab_pin.sym} 1120 3600 0 1 {name=l377 lab=vss}
T {Tap filters (R-5): RF (1000 um, about 1 Mohm) into CF (16 x 16 um, about 0.5 pF) plus the varactor's gate load (about
1.2 pF a tap): corner about 0.1 MHz, so the ladder's, mirrors' and loop's noise is filtered well below 1 MHz; RF's own
noise is about 130 nV/rtHz below the corner and 13 nV/rtHz at 1 MHz. Left alone the filter would take microseconds to
settle, so transmission gates MBN/MBP (nfet_01v8_lvt 2/0.15 with pfet_01v8_lvt 4/0.35: at 1.62 V and -40 C neither kind
alone passes 0.8 to 0.95 V) short each RF while pre is high. With en low every switch is closed and every tap rests at
vss with the ladder.} 0 4060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 4000 0 0 {name=RF4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3970 0 1 {name=l378 lab=la4}
C {devices/lab_pin.sym} 100 4030 0 1 {name=l379 lab=vb4}
C {devices/lab_pin.sym} 80 4000 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4000 0 0 {name=CF4 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3970 0 1 {name=l381 lab=vb4}
C {devices/lab_pin.sym} 900 4030 0 1 {name=l382 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 4000 0 0 {name=RF3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3970 0 1 {name=l383 lab=la3}
C {devices/lab_pin.sym} 300 4030 0 1 {name=l384 lab=vb3}
C {devices/lab_pin.sym} 280 4000 0 0 {name=l385 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 4000 0 0 {name=CF3 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 3970 0 1 {name=l386 lab=vb3}
C {devices/lab_pin.sym} 1100 4030 0 1 {name=l387 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 4000 0 0 {name=RF2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3970 0 1 {name=l388 lab=la2}
C {devices/lab_pin.sym} 500 4030 0 1 {name=l389 lab=vb2}
C {devices/lab_pin.sym} 480 4000 0 0 {name=l390 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 4000 0 0 {name=CF2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3970 0 1 {name=l391 lab=vb2}
C {devices/lab_pin.sym} 1300 4030 0 1 {name=l392 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 4000 0 0 {name=RF1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 3970 0 1 {name=l393 lab=la1}
C {devices/lab_pin.sym} 700 4030 0 1 {name=l394 lab=vb1}
C {devices/lab_pin.sym} 680 4000 0 0 {name=l395 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4000 0 0 {name=CF1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3970 0 1 {name=l396 lab=vb1}
C {devices/lab_pin.sym} 1500 4030 0 1 {name=l397 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 4400 0 0 {name=MBN4 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 4370 0 1 {name=l398 lab=la4}
C {devices/lab_pin.sym} 80 4400 0 0 {name=l399 lab=pre}
C {devices/lab_pin.sym} 120 4430 0 1 {name=l400 lab=vb4}
C {devices/lab_pin.sym} 120 4400 0 1 {name=l401 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 4400 0 0 {name=MBP4 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 4370 0 1 {name=l402 lab=vb4}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l403 lab=preb}
C {devices/lab_pin.sym} 320 4430 0 1 {name=l404 lab=la4}
C {devices/lab_pin.sym} 320 4400 0 1 {name=l405 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 4400 0 0 {name=MBN3 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 4370 0 1 {name=l406 lab=la3}
C {devices/lab_pin.sym} 480 4400 0 0 {name=l407 lab=pre}
C {devices/lab_pin.sym} 520 4430 0 1 {name=l408 lab=vb3}
C {devices/lab_pin.sym} 520 4400 0 1 {name=l409 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4400 0 0 {name=MBP3 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4370 0 1 {name=l410 lab=vb3}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l411 lab=preb}
C {devices/lab_pin.sym} 720 4430 0 1 {name=l412 lab=la3}
C {devices/lab_pin.sym} 720 4400 0 1 {name=l413 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 4400 0 0 {name=MBN2 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 4370 0 1 {name=l414 lab=la2}
C {devices/lab_pin.sym} 880 4400 0 0 {name=l415 lab=pre}
C {devices/lab_pin.sym} 920 4430 0 1 {name=l416 lab=vb2}
C {devices/lab_pin.sym} 920 4400 0 1 {name=l417 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 4400 0 0 {name=MBP2 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 4370 0 1 {name=l418 lab=vb2}
C {devices/lab_pin.sym} 1080 4400 0 0 {name=l419 lab=preb}
C {devices/lab_pin.sym} 1120 4430 0 1 {name=l420 lab=la2}
C {devices/lab_pin.sym} 1120 4400 0 1 {name=l421 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 4400 0 0 {name=MBN1 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 4370 0 1 {name=l422 lab=la1}
C {devices/lab_pin.sym} 1280 4400 0 0 {name=l423 lab=pre}
C {devices/lab_pin.sym} 1320 4430 0 1 {name=l424 lab=vb1}
C {devices/lab_pin.sym} 1320 4400 0 1 {name=l425 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 4400 0 0 {name=MBP1 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 4370 0 1 {name=l426 lab=vb1}
C {devices/lab_pin.sym} 1480 4400 0 0 {name=l427 lab=preb}
C {devices/lab_pin.sym} 1520 4430 0 1 {name=l428 lab=la1}
C {devices/lab_pin.sym} 1520 4400 0 1 {name=l429 lab=vdd}
T {Fast precharge string: while pf is high, MLF (3 x MLT, gate lpf = lp through MFN/MFP) drives RQ, three copies of the
tap ladder in parallel (equal node voltages at three times the current), joined to la1..la4 by MQN/MQP: the taps and
their filter and varactor load charge from four times the ladder current. pf falls first (MLF's gate is then pulled to
vdd by MFU); the tap ladder recovers from that step while pre still shorts the filters; pre falls later. Ending the
precharge and the filter bypass together left 5 to 20 mV on the filtered taps (block bench, scratch runs).} 0 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4800 0 0 {name=MLF W=120 L=1 nf=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4770 0 1 {name=l430 lab=vdd}
C {devices/lab_pin.sym} 80 4800 0 0 {name=l431 lab=lpf}
C {devices/lab_pin.sym} 120 4830 0 1 {name=l432 lab=lf4}
C {devices/lab_pin.sym} 120 4800 0 1 {name=l433 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 4800 0 0 {name=MFN W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 4770 0 1 {name=l434 lab=lp}
C {devices/lab_pin.sym} 280 4800 0 0 {name=l435 lab=pf}
C {devices/lab_pin.sym} 320 4830 0 1 {name=l436 lab=lpf}
C {devices/lab_pin.sym} 320 4800 0 1 {name=l437 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 4800 0 0 {name=MFP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4770 0 1 {name=l438 lab=lpf}
C {devices/lab_pin.sym} 480 4800 0 0 {name=l439 lab=pfb}
C {devices/lab_pin.sym} 520 4830 0 1 {name=l440 lab=lp}
C {devices/lab_pin.sym} 520 4800 0 1 {name=l441 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 4800 0 0 {name=MFU W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 4770 0 1 {name=l442 lab=vdd}
C {devices/lab_pin.sym} 680 4800 0 0 {name=l443 lab=pf}
C {devices/lab_pin.sym} 720 4830 0 1 {name=l444 lab=lpf}
C {devices/lab_pin.sym} 720 4800 0 1 {name=l445 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 5200 0 0 {name=RQ4a L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 5170 0 1 {name=l446 lab=lf4}
C {devices/lab_pin.sym} 100 5230 0 1 {name=l447 lab=lf3}
C {devices/lab_pin.sym} 80 5200 0 0 {name=l448 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 5200 0 0 {name=RQ4b L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 5170 0 1 {name=l449 lab=lf4}
C {devices/lab_pin.sym} 300 5230 0 1 {name=l450 lab=lf3}
C {devices/lab_pin.sym} 280 5200 0 0 {name=l451 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 5200 0 0 {name=RQ4c L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 5170 0 1 {name=l452 lab=lf4}
C {devices/lab_pin.sym} 500 5230 0 1 {name=l453 lab=lf3}
C {devices/lab_pin.sym} 480 5200 0 0 {name=l454 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 5200 0 0 {name=RQ3a L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 5170 0 1 {name=l455 lab=lf3}
C {devices/lab_pin.sym} 700 5230 0 1 {name=l456 lab=lf2}
C {devices/lab_pin.sym} 680 5200 0 0 {name=l457 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 5200 0 0 {name=RQ3b L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 5170 0 1 {name=l458 lab=lf3}
C {devices/lab_pin.sym} 900 5230 0 1 {name=l459 lab=lf2}
C {devices/lab_pin.sym} 880 5200 0 0 {name=l460 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 5200 0 0 {name=RQ3c L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 5170 0 1 {name=l461 lab=lf3}
C {devices/lab_pin.sym} 1100 5230 0 1 {name=l462 lab=lf2}
C {devices/lab_pin.sym} 1080 5200 0 0 {name=l463 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 5200 0 0 {name=RQ2a L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 5170 0 1 {name=l464 lab=lf2}
C {devices/lab_pin.sym} 1300 5230 0 1 {name=l465 lab=lf1}
C {devices/lab_pin.sym} 1280 5200 0 0 {name=l466 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 5200 0 0 {name=RQ2b L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 5170 0 1 {name=l467 lab=lf2}
C {devices/lab_pin.sym} 1500 5230 0 1 {name=l468 lab=lf1}
C {devices/lab_pin.sym} 1480 5200 0 0 {name=l469 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 5200 0 0 {name=RQ2c L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 5170 0 1 {name=l470 lab=lf2}
C {devices/lab_pin.sym} 1700 5230 0 1 {name=l471 lab=lf1}
C {devices/lab_pin.sym} 1680 5200 0 0 {name=l472 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 5200 0 0 {name=RQ1a L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 5170 0 1 {name=l473 lab=lf1}
C {devices/lab_pin.sym} 1900 5230 0 1 {name=l474 lab=vss}
C {devices/lab_pin.sym} 1880 5200 0 0 {name=l475 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 5200 0 0 {name=RQ1b L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 5170 0 1 {name=l476 lab=lf1}
C {devices/lab_pin.sym} 2100 5230 0 1 {name=l477 lab=vss}
C {devices/lab_pin.sym} 2080 5200 0 0 {name=l478 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 5200 0 0 {name=RQ1c L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 5170 0 1 {name=l479 lab=lf1}
C {devices/lab_pin.sym} 2300 5230 0 1 {name=l480 lab=vss}
C {devices/lab_pin.sym} 2280 5200 0 0 {name=l481 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 5600 0 0 {name=MQN4 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 5570 0 1 {name=l482 lab=lf4}
C {devices/lab_pin.sym} 80 5600 0 0 {name=l483 lab=pf}
C {devices/lab_pin.sym} 120 5630 0 1 {name=l484 lab=la4}
C {devices/lab_pin.sym} 120 5600 0 1 {name=l485 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 5600 0 0 {name=MQP4 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 5570 0 1 {name=l486 lab=la4}
C {devices/lab_pin.sym} 280 5600 0 0 {name=l487 lab=pfb}
C {devices/lab_pin.sym} 320 5630 0 1 {name=l488 lab=lf4}
C {devices/lab_pin.sym} 320 5600 0 1 {name=l489 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 5600 0 0 {name=MQN3 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 5570 0 1 {name=l490 lab=lf3}
C {devices/lab_pin.sym} 480 5600 0 0 {name=l491 lab=pf}
C {devices/lab_pin.sym} 520 5630 0 1 {name=l492 lab=la3}
C {devices/lab_pin.sym} 520 5600 0 1 {name=l493 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 5600 0 0 {name=MQP3 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 5570 0 1 {name=l494 lab=la3}
C {devices/lab_pin.sym} 680 5600 0 0 {name=l495 lab=pfb}
C {devices/lab_pin.sym} 720 5630 0 1 {name=l496 lab=lf3}
C {devices/lab_pin.sym} 720 5600 0 1 {name=l497 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 5600 0 0 {name=MQN2 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 5570 0 1 {name=l498 lab=lf2}
C {devices/lab_pin.sym} 880 5600 0 0 {name=l499 lab=pf}
C {devices/lab_pin.sym} 920 5630 0 1 {name=l500 lab=la2}
C {devices/lab_pin.sym} 920 5600 0 1 {name=l501 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 5600 0 0 {name=MQP2 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 5570 0 1 {name=l502 lab=la2}
C {devices/lab_pin.sym} 1080 5600 0 0 {name=l503 lab=pfb}
C {devices/lab_pin.sym} 1120 5630 0 1 {name=l504 lab=lf2}
C {devices/lab_pin.sym} 1120 5600 0 1 {name=l505 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 5600 0 0 {name=MQN1 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 5570 0 1 {name=l506 lab=lf1}
C {devices/lab_pin.sym} 1280 5600 0 0 {name=l507 lab=pf}
C {devices/lab_pin.sym} 1320 5630 0 1 {name=l508 lab=la1}
C {devices/lab_pin.sym} 1320 5600 0 1 {name=l509 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 5600 0 0 {name=MQP1 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 5570 0 1 {name=l510 lab=la1}
C {devices/lab_pin.sym} 1480 5600 0 0 {name=l511 lab=pfb}
C {devices/lab_pin.sym} 1520 5630 0 1 {name=l512 lab=lf1}
C {devices/lab_pin.sym} 1520 5600 0 1 {name=l513 lab=vdd}
T {Precharge timing: en through RD (300 um, about 0.3 Mohm) onto CD (22 x 22 um, about 1 pF): ld rises with about 0.3 us.
MD1 (0.42/1 each, a balanced inverter for a slow input) makes pf fall at about 170 ns after enable at tt; MD3 (pfet 2/0.15
over nfet 0.42/2, skewed high) makes pre fall at about 340 ns; MD2 and MD4 (minimum, pfet twice the nfet) give pfb, preb.} 0 6060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 6000 0 0 {name=RD L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 5970 0 1 {name=l514 lab=en}
C {devices/lab_pin.sym} 100 6030 0 1 {name=l515 lab=ld}
C {devices/lab_pin.sym} 80 6000 0 0 {name=l516 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 6000 0 0 {name=CD W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 5970 0 1 {name=l517 lab=ld}
C {devices/lab_pin.sym} 300 6030 0 1 {name=l518 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 6000 0 0 {name=MD1P W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 5970 0 1 {name=l519 lab=vdd}
C {devices/lab_pin.sym} 480 6000 0 0 {name=l520 lab=ld}
C {devices/lab_pin.sym} 520 6030 0 1 {name=l521 lab=pf}
C {devices/lab_pin.sym} 520 6000 0 1 {name=l522 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 6000 0 0 {name=MD1N W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 5970 0 1 {name=l523 lab=pf}
C {devices/lab_pin.sym} 680 6000 0 0 {name=l524 lab=ld}
C {devices/lab_pin.sym} 720 6030 0 1 {name=l525 lab=vss}
C {devices/lab_pin.sym} 720 6000 0 1 {name=l526 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 6000 0 0 {name=MD2P W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 5970 0 1 {name=l527 lab=vdd}
C {devices/lab_pin.sym} 880 6000 0 0 {name=l528 lab=pf}
C {devices/lab_pin.sym} 920 6030 0 1 {name=l529 lab=pfb}
C {devices/lab_pin.sym} 920 6000 0 1 {name=l530 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 6000 0 0 {name=MD2N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 5970 0 1 {name=l531 lab=pfb}
C {devices/lab_pin.sym} 1080 6000 0 0 {name=l532 lab=pf}
C {devices/lab_pin.sym} 1120 6030 0 1 {name=l533 lab=vss}
C {devices/lab_pin.sym} 1120 6000 0 1 {name=l534 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 6000 0 0 {name=MD3P W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 5970 0 1 {name=l535 lab=vdd}
C {devices/lab_pin.sym} 1280 6000 0 0 {name=l536 lab=ld}
C {devices/lab_pin.sym} 1320 6030 0 1 {name=l537 lab=pre}
C {devices/lab_pin.sym} 1320 6000 0 1 {name=l538 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 6000 0 0 {name=MD3N W=0.42 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 5970 0 1 {name=l539 lab=pre}
C {devices/lab_pin.sym} 1480 6000 0 0 {name=l540 lab=ld}
C {devices/lab_pin.sym} 1520 6030 0 1 {name=l541 lab=vss}
C {devices/lab_pin.sym} 1520 6000 0 1 {name=l542 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 6000 0 0 {name=MD4P W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 5970 0 1 {name=l543 lab=vdd}
C {devices/lab_pin.sym} 1680 6000 0 0 {name=l544 lab=pre}
C {devices/lab_pin.sym} 1720 6030 0 1 {name=l545 lab=preb}
C {devices/lab_pin.sym} 1720 6000 0 1 {name=l546 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 6000 0 0 {name=MD4N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 5970 0 1 {name=l547 lab=preb}
C {devices/lab_pin.sym} 1880 6000 0 0 {name=l548 lab=pre}
C {devices/lab_pin.sym} 1920 6030 0 1 {name=l549 lab=vss}
C {devices/lab_pin.sym} 1920 6000 0 1 {name=l550 lab=vss}

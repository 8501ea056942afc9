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
T {Varactor gate ladder: the varactor segments work in accumulation (gate above the well), which
needs gates near the top rail: a string hangs from vdd and a sink MLS (four nb units, nfet W 4, L 0.5,
about 41 uA at its Vds) pulls it down. Offsets below vdd at tt: vb4 0.15, vb3 0.30, vb2 0.70, vb1
1.15 V (RL4 3.7k, RL3 3.7k, RL2 9.8k, RL1 11k; res_high_po 0.35 wide). The taps drive about 1 pF of
varactor gates each: 41 uA lets them settle within about 150 ns of enable (7.5 uA took 500 ns). Each offset is I_ref * R, so the poly corner
cancels and the ladder follows vdd, as the accumulation C-V does at ss_cold. CL1..CL4 (10 x 10 um,
0.2 pF) bypass the taps; larger caps made vb1 take over 300 ns to settle after enable. With en low the sink is off and every tap sits at vdd (gate to well at most vdd).} 0 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2700 0 0 {name=RL4 L=3.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 2670 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 100 2730 0 1 {name=l174 lab=vb4}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 2700 0 0 {name=RL3 L=3.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2670 0 1 {name=l177 lab=vb4}
C {devices/lab_pin.sym} 300 2730 0 1 {name=l178 lab=vb3}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2700 0 0 {name=RL2 L=9.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2670 0 1 {name=l180 lab=vb3}
C {devices/lab_pin.sym} 500 2730 0 1 {name=l181 lab=vb2}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2700 0 0 {name=RL1 L=10.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2670 0 1 {name=l183 lab=vb2}
C {devices/lab_pin.sym} 700 2730 0 1 {name=l184 lab=vb1}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MLS W=4 L=0.5 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l186 lab=vb1}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l187 lab=nb}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3000 0 0 {name=CL4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2970 0 1 {name=l193 lab=vb4}
C {devices/lab_pin.sym} 100 3030 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=CL3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 1 {name=l195 lab=vb3}
C {devices/lab_pin.sym} 300 3030 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3000 0 0 {name=CL2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2970 0 1 {name=l197 lab=vb2}
C {devices/lab_pin.sym} 500 3030 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3000 0 0 {name=CL1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2970 0 1 {name=l199 lab=vb1}
C {devices/lab_pin.sym} 700 3030 0 1 {name=l200 lab=vss}

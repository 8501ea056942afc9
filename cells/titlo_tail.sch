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
T {Varactor gate ladder, referenced to vss (R-1). A self-biased loop sets the current of a replica ladder
(RP4..RP1) so that its node lr3 equals Vgs of the sense device MLA at the current that RY feeds it; the tap
ladder (RT4..RT1, the same four resistors) takes an equal current from MLT, a copy of MLR at the same drain
voltage, so vb_i = lr_i at every supply. Loop: lr3 up -> MLA pulls ly down -> MLB and the diode MLD carry
less -> MLR less -> lr3 down. RY (lr4 to ly) feeds MLA with (lr4 - ly)/RY, so MLA's current comes from the
loop itself, not from the supply-dependent Vgs/R reference (that reference's current moves about 14% from
1.62 to 1.98 V, scratch DC run); RYD and MYD load the tap ladder's top as RY and MLB load the replica's.
Tap mapping: vb_i = lr3 * R(RT1..RTi) / R(RT1..RT3), R(L) about 0.995 kohm per um of L plus 0.96 kohm of
ends (res_high_po_0p35, tt, 27 C); RP_i repeats RT_i (edit both). Lengths 2.55, 2.05, 2.05, 2.05 um give
vb = 0.28, 0.52, 0.76, 1.00 x lr3. With MLA W 1 L 1, lr3 is 0.78 V at tt, 27 C, so the taps sit at
0.29, 0.53, 0.78, 1.03 V (tail_ladder block bench, tt), under the first setting 0.35/0.65/0.95/1.25 V:
not yet met (the sense device's Vgs sets the scale).} 0 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2700 0 0 {name=MLD W=10 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l301 lab=lp}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l302 lab=lp}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=MLR W=40 L=1 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l305 lab=lr4}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l306 lab=lp}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 2700 0 0 {name=MLT W=40 L=1 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l309 lab=la4}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l310 lab=lp}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2700 0 0 {name=MLA W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l313 lab=ly}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l314 lab=lr3}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MLB W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l317 lab=lp}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l318 lab=ly}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2700 0 0 {name=MYD W=1.1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l321 lab=lyd}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l322 lab=lyd}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2700 0 0 {name=RY L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2670 0 1 {name=l325 lab=lr4}
C {devices/lab_pin.sym} 1300 2730 0 1 {name=l326 lab=ly}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 2700 0 0 {name=RYD L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l328 lab=la4}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l329 lab=lyd}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2700 0 0 {name=CLY W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2670 0 1 {name=l331 lab=ly}
C {devices/lab_pin.sym} 1700 2730 0 1 {name=l332 lab=vss}
T {MLD 10/1 (about 28 uA) mirrors 4x into MLR and MLT (40/1, nf 4, about 114 uA each: 100 uA down the ladder,
the rest through RY): L 1 and 2.9 uA/um keep |Vov| small, so MLT stays saturated with the top tap at ss_cold.
MLB (2/0.5) sinks MLD's current; MYD (1.1/0.5) sits at about MLB's Vgs. CLY (50 fF) on ly: dominant pole of the
loop and a load against enable kicks. RY, RYD 38 um (about 39 kohm): about 13 uA into MLA at tt.} 0 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3100 0 0 {name=RP4 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3070 0 1 {name=l333 lab=lr4}
C {devices/lab_pin.sym} 100 3130 0 1 {name=l334 lab=lr3}
C {devices/lab_pin.sym} 80 3100 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 3100 0 0 {name=RP3 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3070 0 1 {name=l336 lab=lr3}
C {devices/lab_pin.sym} 300 3130 0 1 {name=l337 lab=lr2}
C {devices/lab_pin.sym} 280 3100 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3100 0 0 {name=RP2 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3070 0 1 {name=l339 lab=lr2}
C {devices/lab_pin.sym} 500 3130 0 1 {name=l340 lab=lr1}
C {devices/lab_pin.sym} 480 3100 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 3100 0 0 {name=RP1 L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 3070 0 1 {name=l342 lab=lr1}
C {devices/lab_pin.sym} 700 3130 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 680 3100 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 3100 0 0 {name=RT4 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3070 0 1 {name=l345 lab=la4}
C {devices/lab_pin.sym} 900 3130 0 1 {name=l346 lab=la3}
C {devices/lab_pin.sym} 880 3100 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 3100 0 0 {name=RT3 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 3070 0 1 {name=l348 lab=la3}
C {devices/lab_pin.sym} 1100 3130 0 1 {name=l349 lab=la2}
C {devices/lab_pin.sym} 1080 3100 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 3100 0 0 {name=RT2 L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 3070 0 1 {name=l351 lab=la2}
C {devices/lab_pin.sym} 1300 3130 0 1 {name=l352 lab=la1}
C {devices/lab_pin.sym} 1280 3100 0 0 {name=l353 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3100 0 0 {name=RT1 L=2.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3070 0 1 {name=l354 lab=la1}
C {devices/lab_pin.sym} 1500 3130 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1480 3100 0 0 {name=l356 lab=vss}
T {Enable and start-up of the ladder loop. MLPE holds lp at vdd and MLNE holds ly at vss while disabled.
Start-up as in the reference: MUW (0.42/20, under 1 uA, gate on vss for good) lifts lw, the follower MU1 (1/0.5)
lifts ly until lr3 is up, then MUD (2/0.5, gate lr3) holds lw low and MU1 is off. A start current into lp instead
left the loop in a low state (ly follows lr4 through RY, and MLB needs about 0.7 V), and a permanent one from nb
fought the loop (tail_ladder block bench, scratch runs). MUN holds lw low while disabled.} 0 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3400 0 0 {name=MLPE W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3370 0 1 {name=l357 lab=lp}
C {devices/lab_pin.sym} 80 3400 0 0 {name=l358 lab=en}
C {devices/lab_pin.sym} 120 3430 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 120 3400 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3400 0 0 {name=MLNE W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l361 lab=ly}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l362 lab=enb}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3400 0 0 {name=MUW W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3370 0 1 {name=l365 lab=lw}
C {devices/lab_pin.sym} 480 3400 0 0 {name=l366 lab=vss}
C {devices/lab_pin.sym} 520 3430 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 520 3400 0 1 {name=l368 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 3400 0 0 {name=MUD W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3370 0 1 {name=l369 lab=lw}
C {devices/lab_pin.sym} 680 3400 0 0 {name=l370 lab=lr3}
C {devices/lab_pin.sym} 720 3430 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 720 3400 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3400 0 0 {name=MUN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l373 lab=lw}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l374 lab=enb}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3400 0 0 {name=MU1 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3370 0 1 {name=l377 lab=vdd}
C {devices/lab_pin.sym} 1080 3400 0 0 {name=l378 lab=lw}
C {devices/lab_pin.sym} 1120 3430 0 1 {name=l379 lab=ly}
C {devices/lab_pin.sym} 1120 3400 0 1 {name=l380 lab=vss}
T {Tap filters (R-5): RF 500 um (about 0.5 Mohm) into CF (22 x 22 um, about 1 pF) plus the varactor's gate load
(about 1.2 pF a tap): corner about 0.1 MHz, so the ladder's and mirrors' noise is filtered well below 1 MHz; RF's own
noise is about 90 nV/rtHz below the corner. The filter alone would take microseconds to settle from enable, so
transmission gates (MBN nfet_01v8_lvt 2/0.15, MBP pfet_01v8_lvt 4/0.35: both kinds, since at 1.62 V and -40 C
neither alone passes 0.8 to 0.95 V) short each RF while pre is high: from en low until about 400 ns after enable
(RD 600 um, about 0.6 Mohm, onto CD 22 x 22 um: pre falls as ld crosses the inverter's threshold, about 400 ns at tt (the taps charge about 2.2 pF each from 100 uA); 200 um, 140 ns, ended the precharge before the loop had started, tail_ladder block bench). With en low the
switches are closed and every tap rests at vss with the ladder.} 0 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3700 0 0 {name=RF4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3670 0 1 {name=l381 lab=la4}
C {devices/lab_pin.sym} 100 3730 0 1 {name=l382 lab=vb4}
C {devices/lab_pin.sym} 80 3700 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3700 0 0 {name=CF4 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3670 0 1 {name=l384 lab=vb4}
C {devices/lab_pin.sym} 900 3730 0 1 {name=l385 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 3700 0 0 {name=RF3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3670 0 1 {name=l386 lab=la3}
C {devices/lab_pin.sym} 300 3730 0 1 {name=l387 lab=vb3}
C {devices/lab_pin.sym} 280 3700 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 3700 0 0 {name=CF3 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 3670 0 1 {name=l389 lab=vb3}
C {devices/lab_pin.sym} 1100 3730 0 1 {name=l390 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3700 0 0 {name=RF2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3670 0 1 {name=l391 lab=la2}
C {devices/lab_pin.sym} 500 3730 0 1 {name=l392 lab=vb2}
C {devices/lab_pin.sym} 480 3700 0 0 {name=l393 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3700 0 0 {name=CF2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3670 0 1 {name=l394 lab=vb2}
C {devices/lab_pin.sym} 1300 3730 0 1 {name=l395 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 3700 0 0 {name=RF1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 3670 0 1 {name=l396 lab=la1}
C {devices/lab_pin.sym} 700 3730 0 1 {name=l397 lab=vb1}
C {devices/lab_pin.sym} 680 3700 0 0 {name=l398 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3700 0 0 {name=CF1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3670 0 1 {name=l399 lab=vb1}
C {devices/lab_pin.sym} 1500 3730 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 4100 0 0 {name=MBN4 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 4070 0 1 {name=l401 lab=la4}
C {devices/lab_pin.sym} 80 4100 0 0 {name=l402 lab=pre}
C {devices/lab_pin.sym} 120 4130 0 1 {name=l403 lab=vb4}
C {devices/lab_pin.sym} 120 4100 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 4100 0 0 {name=MBP4 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 4070 0 1 {name=l405 lab=la4}
C {devices/lab_pin.sym} 280 4100 0 0 {name=l406 lab=preb}
C {devices/lab_pin.sym} 320 4130 0 1 {name=l407 lab=vb4}
C {devices/lab_pin.sym} 320 4100 0 1 {name=l408 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 4100 0 0 {name=MBN3 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 4070 0 1 {name=l409 lab=la3}
C {devices/lab_pin.sym} 480 4100 0 0 {name=l410 lab=pre}
C {devices/lab_pin.sym} 520 4130 0 1 {name=l411 lab=vb3}
C {devices/lab_pin.sym} 520 4100 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4100 0 0 {name=MBP3 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4070 0 1 {name=l413 lab=la3}
C {devices/lab_pin.sym} 680 4100 0 0 {name=l414 lab=preb}
C {devices/lab_pin.sym} 720 4130 0 1 {name=l415 lab=vb3}
C {devices/lab_pin.sym} 720 4100 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 4100 0 0 {name=MBN2 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 4070 0 1 {name=l417 lab=la2}
C {devices/lab_pin.sym} 880 4100 0 0 {name=l418 lab=pre}
C {devices/lab_pin.sym} 920 4130 0 1 {name=l419 lab=vb2}
C {devices/lab_pin.sym} 920 4100 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 4100 0 0 {name=MBP2 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 4070 0 1 {name=l421 lab=la2}
C {devices/lab_pin.sym} 1080 4100 0 0 {name=l422 lab=preb}
C {devices/lab_pin.sym} 1120 4130 0 1 {name=l423 lab=vb2}
C {devices/lab_pin.sym} 1120 4100 0 1 {name=l424 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 4100 0 0 {name=MBN1 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 4070 0 1 {name=l425 lab=la1}
C {devices/lab_pin.sym} 1280 4100 0 0 {name=l426 lab=pre}
C {devices/lab_pin.sym} 1320 4130 0 1 {name=l427 lab=vb1}
C {devices/lab_pin.sym} 1320 4100 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 4100 0 0 {name=MBP1 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 4070 0 1 {name=l429 lab=la1}
C {devices/lab_pin.sym} 1480 4100 0 0 {name=l430 lab=preb}
C {devices/lab_pin.sym} 1520 4130 0 1 {name=l431 lab=vb1}
C {devices/lab_pin.sym} 1520 4100 0 1 {name=l432 lab=vdd}
T {Precharge timing: MD1 (0.42/1 each, slow input) and MD2 (minimum, pfet twice the nfet) make pre and preb.} 0 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 4400 0 0 {name=RD L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 4370 0 1 {name=l433 lab=en}
C {devices/lab_pin.sym} 100 4430 0 1 {name=l434 lab=ld}
C {devices/lab_pin.sym} 80 4400 0 0 {name=l435 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4400 0 0 {name=CD W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 4370 0 1 {name=l436 lab=ld}
C {devices/lab_pin.sym} 300 4430 0 1 {name=l437 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 4400 0 0 {name=MD1P W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4370 0 1 {name=l438 lab=pre}
C {devices/lab_pin.sym} 480 4400 0 0 {name=l439 lab=ld}
C {devices/lab_pin.sym} 520 4430 0 1 {name=l440 lab=vdd}
C {devices/lab_pin.sym} 520 4400 0 1 {name=l441 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 4400 0 0 {name=MD1N W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 4370 0 1 {name=l442 lab=pre}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l443 lab=ld}
C {devices/lab_pin.sym} 720 4430 0 1 {name=l444 lab=vss}
C {devices/lab_pin.sym} 720 4400 0 1 {name=l445 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 4400 0 0 {name=MD2P W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4370 0 1 {name=l446 lab=preb}
C {devices/lab_pin.sym} 880 4400 0 0 {name=l447 lab=pre}
C {devices/lab_pin.sym} 920 4430 0 1 {name=l448 lab=vdd}
C {devices/lab_pin.sym} 920 4400 0 1 {name=l449 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4400 0 0 {name=MD2N W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 4370 0 1 {name=l450 lab=preb}
C {devices/lab_pin.sym} 1080 4400 0 0 {name=l451 lab=pre}
C {devices/lab_pin.sym} 1120 4430 0 1 {name=l452 lab=vss}
C {devices/lab_pin.sym} 1120 4400 0 1 {name=l453 lab=vss}

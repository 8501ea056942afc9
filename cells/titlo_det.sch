v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {titlo_det: peak detector for the tester. Two MIM-coupled nfet_01v8_lvt peak followers (one a tank side)
share the hold node det_p, so whichever side is high charges it; a reference follower of the same device,
biased from the same vbuf through the same R and C, gives det_n. det_p - det_n = g A - b (A single-ended).
Each follower gate sits on a capacitive divider (CC over CD, 4 : 1 in equal MIM units), so the gate
swings 0.76 of the tank side, not 0.95: at 1.98 V, ss_cold, band 0, bias code 7 it peaks at 1.944 V
against vss (2.045 V with a 7x7 um CC alone; failure note 54).
Sinks 50 uA each from the nb mirror (0.1 mA total), switched in their drains by en.} -400 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=in_p}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=det_p}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=det_n}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=vbuf}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=nb}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 -490 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CCP model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=in_p}
T {CCP 4 units of 3x3 um, about 80 fF: with CDP (1 unit) and the gate's own 5.5 fF (MFP, RBP's end)
the node keeps about the total it had with one 7x7 um CC (105 against 108 fF), so R x C, and the
follower's share of the node that sets the gain's spread over corners, stay as they were; the tank sees
19 fF and 161 kohm (5.4 fF, 110 kohm with the 7x7 CC), 14 fF more on about 2 pF a side
(top bench at tt 8 MHz lower, a third of a band step);
bottom plate (c1) on the low-impedance tank side} 40 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CCN model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l3 lab=gn}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l4 lab=in_n}
T {CCN: as CCP} 840 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=CCR model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l5 lab=gr}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CDP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l48 lab=gp}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l49 lab=vss}
T {CDP 1 unit of 3x3 um, about 20 fF, gp to vss: the divider's lower leg. Gate swing / tank swing =
CC / (CC + CD + 5.5 fF) = 0.76 (0.95 without it); CC to CD is a count of equal units, so it holds at
every MIM corner and edge bias; no DC path, so vbuf carries no current. g 0.711 -> 0.542 at tt;
a smaller node (2x2 um units, 10.7 fF to the tank) spread g 3.4% off its T law, 1.0% here; bottom plate (c1) on vss} 40 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=CDN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l50 lab=gn}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l51 lab=vss}
T {CDN: as CDP} 840 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -600 0 0 {name=CDR model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l52 lab=gr}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l53 lab=vss}
T {CDR: as CDP, so gr's R-C is the followers'} 1640 -630 0 0 0.2 0.2 {}
T {CCR: copy of CCP to vss, so the reference gate sees vbuf through the same R-C as the peak followers} 1640 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RBP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l7 lab=vbuf}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l8 lab=gp}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=vss}
T {RBP 0.35x100 um, about 93 kohm: 150x the reactance of the gate node (about 104 fF) at 2.44 GHz
(loss about 0.5%), R x C about 10 ns, well inside the 300 ns trim step; no DC current from vbuf} 440 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=RBN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l10 lab=vbuf}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l11 lab=gn}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l12 lab=vss}
T {RBN: as RBP} 1240 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RBR W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l13 lab=vbuf}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l14 lab=gr}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l15 lab=vss}
T {RBR: as RBP} 2040 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MFP W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l18 lab=det_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l19 lab=vss}
T {MFP lvt 4/0.15: the same device and current density as the buffer follower (about 12 uA/um
on the reference), so vbuf puts det_n near the LO DC; small gate, under 10 fF on the tank} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MFN W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l22 lab=det_p}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l23 lab=vss}
T {MFN: as MFP, on the same hold node} 860 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MFR W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l25 lab=gr}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l26 lab=det_n}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l27 lab=vss}
T {MFR: reference follower, same device as MFP, gate at vbuf with no swing} 1660 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MKP W=5 L=0.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l28 lab=xp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l31 lab=vss}
T {MKP 5 fingers of the nb unit, 50 uA: discharges 12 pF (hold plus tester) at 4 mV/ns, so a
downward code step settles in about 100 ns; 1 Mohm tester leak (about 1 uA) is 2% of it} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MKR W=5 L=0.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l32 lab=xr}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l35 lab=vss}
T {MKR: copy of MKP for the reference follower} 1660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=CHP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l36 lab=det_p}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l37 lab=vss}
T {CHP 31x31 um, about 2 pF hold: keeps the ripple near 5 mV even without the tester's 10 pF} 2440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=CHR model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l38 lab=det_n}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l39 lab=vss}
T {CHR: copy of CHP, so both outputs settle alike} 2440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l40 lab=det_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l42 lab=xp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l43 lab=vss}
T {MSP 2/0.15 enable switch in the sink's drain, gate at en, so the mirror gate stays on nb:
0.05 to 0.17 V at 50 uA, leaving the sink over 0.4 V of drain (Vdsat 0.15 to 0.2 V)} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSR W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l44 lab=det_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l46 lab=xr}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l47 lab=vss}
T {MSR: copy of MSP} 1660 -30 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=rd}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=code0}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=code1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=code2}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vwl}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCRN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=off_n}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=anyn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {off_n low while rd is high and the code is not 000} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MCN0 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l6 sig_type=std_logic lab=anyn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCN1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=anyn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MCN2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l14 sig_type=std_logic lab=anyn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MCRP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 sig_type=std_logic lab=off_n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MCP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l21 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l22 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 sig_type=std_logic lab=off_n}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {code changes only while rd is low} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MCP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 260 0 0 {name=l25 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l26 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=MCP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 260 0 0 {name=l29 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 290 0 0 {name=l31 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 520 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MGP W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 260 0 0 {name=l33 sig_type=std_logic lab=off_n}
C {devices/lab_pin.sym} 820 230 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=hdr_off}
C {devices/lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {P 5.0: rd to the header gate bounds the read window, so every other load on off_n and hdr_off is minimum} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l37 sig_type=std_logic lab=off_n}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l38 sig_type=std_logic lab=hdr_off}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MH W=6 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l41 sig_type=std_logic lab=hdr_off}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l43 sig_type=std_logic lab=vwl}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {header 6.0: restores the rail within a write} 1360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=MI1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l45 sig_type=std_logic lab=hdr_off}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l47 sig_type=std_logic lab=disch}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {first inverter} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 520 0 0 {name=l49 sig_type=std_logic lab=hdr_off}
C {devices/lab_pin.sym} 220 490 0 0 {name=l50 sig_type=std_logic lab=disch}
C {devices/lab_pin.sym} 220 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 520 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 520 0 0 {name=l53 sig_type=std_logic lab=disch}
C {devices/lab_pin.sym} 520 490 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 550 0 0 {name=l55 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 520 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {second inverter: legs close only once the header is off} 460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 520 0 0 {name=l57 sig_type=std_logic lab=disch}
C {devices/lab_pin.sym} 820 490 0 0 {name=l58 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 820 550 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 520 0 0 {name=MLP0A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l61 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l63 sig_type=std_logic lab=leg_n0}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {leg gates at minimum, 0.84 pull-down for the 4-unit switch} 1060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=MLP0B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l65 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l67 sig_type=std_logic lab=leg_n0}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MLN0A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l69 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l70 sig_type=std_logic lab=leg_n0}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l71 sig_type=std_logic lab=lstack0}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MLN0B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 780 0 0 {name=l73 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 220 750 0 0 {name=l74 sig_type=std_logic lab=lstack0}
C {devices/lab_pin.sym} 220 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 780 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 780 0 0 {name=MS0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 780 0 0 {name=l77 sig_type=std_logic lab=leg_n0}
C {devices/lab_pin.sym} 520 750 0 0 {name=l78 sig_type=std_logic lab=vwl}
C {devices/lab_pin.sym} 520 810 0 0 {name=l79 sig_type=std_logic lab=cap0}
C {devices/lab_pin.sym} 520 780 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {switch 0.84 a unit} 460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MD0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 780 0 0 {name=l81 sig_type=std_logic lab=leg_n0}
C {devices/lab_pin.sym} 820 750 0 0 {name=l82 sig_type=std_logic lab=cap0}
C {devices/lab_pin.sym} 820 810 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 780 0 0 {name=l84 sig_type=std_logic lab=vss}
T {discharge on the leg gate, so it never conducts while its switch is closed; it also holds an unused leg at 0 V} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MC0_0 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l97 sig_type=std_logic lab=cap0}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l100 sig_type=std_logic lab=vss}
T {unit 1.0/1.1: about 9 fF in inversion} 160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1040 0 0 {name=MLP1A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l101 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l103 sig_type=std_logic lab=leg_n1}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=MLP1B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l105 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l107 sig_type=std_logic lab=leg_n1}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=MLN1A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l109 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 1120 1010 0 0 {name=l110 sig_type=std_logic lab=leg_n1}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l111 sig_type=std_logic lab=lstack1}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MLN1B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l113 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l114 sig_type=std_logic lab=lstack1}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1040 0 0 {name=MS1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l117 sig_type=std_logic lab=leg_n1}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l118 sig_type=std_logic lab=vwl}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l119 sig_type=std_logic lab=cap1}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l121 sig_type=std_logic lab=leg_n1}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l122 sig_type=std_logic lab=cap1}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MC1_0 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l137 sig_type=std_logic lab=cap1}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=MC1_1 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l141 sig_type=std_logic lab=cap1}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=MLP2A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l145 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l147 sig_type=std_logic lab=leg_n2}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1560 0 0 {name=MLP2B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1560 0 0 {name=l149 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l151 sig_type=std_logic lab=leg_n2}
C {devices/lab_pin.sym} 520 1560 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MLN2A W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l153 sig_type=std_logic lab=leg_en}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l154 sig_type=std_logic lab=leg_n2}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l155 sig_type=std_logic lab=lstack2}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1560 0 0 {name=MLN2B W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1560 0 0 {name=l157 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1120 1530 0 0 {name=l158 sig_type=std_logic lab=lstack2}
C {devices/lab_pin.sym} 1120 1590 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1560 0 0 {name=MS2 W=3.36 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l161 sig_type=std_logic lab=leg_n2}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l162 sig_type=std_logic lab=vwl}
C {devices/lab_pin.sym} 1420 1590 0 0 {name=l163 sig_type=std_logic lab=cap2}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1560 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1560 0 0 {name=l165 sig_type=std_logic lab=leg_n2}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l166 sig_type=std_logic lab=cap2}
C {devices/lab_pin.sym} 1720 1590 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1560 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1820 0 0 {name=MC2_0 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1820 0 0 {name=l181 sig_type=std_logic lab=cap2}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MC2_1 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l185 sig_type=std_logic lab=cap2}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1850 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1820 0 0 {name=MC2_2 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1820 0 0 {name=l189 sig_type=std_logic lab=cap2}
C {devices/lab_pin.sym} 1720 1790 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1850 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1820 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MC2_3 W=1 L=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l193 sig_type=std_logic lab=cap2}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2110 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2080 0 0 {name=MR0 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2080 0 0 {name=l197 sig_type=std_logic lab=vwl}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l200 sig_type=std_logic lab=vss}
T {reservoir 2.0/2.0: about 32 fF beside the drivers on vwl, which carry most of the rail; about 0.80 VDD at code 011, tt} 460 2130 0 0 0.2 0.2 {}

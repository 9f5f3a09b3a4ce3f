v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=dl}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=dlb}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=wr_en}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MEN W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0_g lab=wr_en}
C {devices/lab_pin.sym} 120 70 0 0 {name=l0_t lab=dl}
C {devices/lab_pin.sym} 120 130 0 0 {name=l0_s lab=pull}
C {devices/lab_pin.sym} 120 100 0 0 {name=l0_b lab=vss}
T {EN 2.0/0.15: stack pulls 25 fF to 10% in 0.44 ns at ss_cold} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MD0 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 100 0 0 {name=l1_g lab=d_n}
C {devices/lab_pin.sym} 380 70 0 0 {name=l1_t lab=pull}
C {devices/lab_pin.sym} 380 130 0 0 {name=l1_s lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l1_b lab=vss}
T {D0 2.0/0.15: as EN} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MENB W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 100 0 0 {name=l2_g lab=wr_en}
C {devices/lab_pin.sym} 640 70 0 0 {name=l2_t lab=dlb}
C {devices/lab_pin.sym} 640 130 0 0 {name=l2_s lab=pullb}
C {devices/lab_pin.sym} 640 100 0 0 {name=l2_b lab=vss}
T {ENB 2.0/0.15: as EN} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MD1 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 100 0 0 {name=l3_g lab=d}
C {devices/lab_pin.sym} 900 70 0 0 {name=l3_t lab=pullb}
C {devices/lab_pin.sym} 900 130 0 0 {name=l3_s lab=vss}
C {devices/lab_pin.sym} 900 100 0 0 {name=l3_b lab=vss}
T {D1 2.0/0.15: as EN} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MIP W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 320 0 0 {name=l4_g lab=d}
C {devices/lab_pin.sym} 120 290 0 0 {name=l4_t lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=l4_s lab=d_n}
C {devices/lab_pin.sym} 120 320 0 0 {name=l4_b lab=vdd}
T {IP 1.0/0.15: data inverter} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 320 0 0 {name=l5_g lab=d}
C {devices/lab_pin.sym} 380 290 0 0 {name=l5_t lab=d_n}
C {devices/lab_pin.sym} 380 350 0 0 {name=l5_s lab=vss}
C {devices/lab_pin.sym} 380 320 0 0 {name=l5_b lab=vss}
T {IN 0.5/0.15: data inverter} 300 370 0 0 0.2 0.2 {}

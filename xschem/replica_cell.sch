v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MPDL W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0_g lab=qb}
C {devices/lab_pin.sym} 120 70 0 0 {name=l0_t lab=vss}
C {devices/lab_pin.sym} 120 130 0 0 {name=l0_s lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l0_b lab=vss}
T {PDL 1.2/0.15: as the bitcell; q is tied to vss, so the cell always reads 0 onto bl and no replica cell holds a random state} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MPDR W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 100 0 0 {name=l1_g lab=vss}
C {devices/lab_pin.sym} 380 70 0 0 {name=l1_t lab=qb}
C {devices/lab_pin.sym} 380 130 0 0 {name=l1_s lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l1_b lab=vss}
T {PDR 1.2/0.15: matches PDL} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPUL W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 100 0 0 {name=l2_g lab=qb}
C {devices/lab_pin.sym} 640 70 0 0 {name=l2_t lab=vdd}
C {devices/lab_pin.sym} 640 130 0 0 {name=l2_s lab=vss}
C {devices/lab_pin.sym} 640 100 0 0 {name=l2_b lab=vdd}
T {PUL 0.42/0.2: long L weakens PU for write, sigma 20 mV} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MPUR W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 100 0 0 {name=l3_g lab=vss}
C {devices/lab_pin.sym} 900 70 0 0 {name=l3_t lab=vdd}
C {devices/lab_pin.sym} 900 130 0 0 {name=l3_s lab=qb}
C {devices/lab_pin.sym} 900 100 0 0 {name=l3_b lab=vdd}
T {PUR 0.42/0.2: matches PUL} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MPGL W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l4_g lab=wl}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l4_t lab=bl}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l4_s lab=vss}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l4_b lab=vss}
T {PGL 0.6/0.15: as the bitcell, so the replica bitline sees a real cell's read current and junction} 1080 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MPGR W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l5_g lab=wl}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l5_t lab=blb}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l5_s lab=qb}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l5_b lab=vss}
T {PGR 0.6/0.15: matches PGL} 1340 150 0 0 0.2 0.2 {}
